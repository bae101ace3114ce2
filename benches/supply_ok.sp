supply_ok: enable delay, hold-off after VDD dips to 1 V and returns, and supply current
.param vdd=3.3

* VDD dips to 1.0 V from 2.0 to 2.8 us and is back at 2.8 us; EN from logic on the same VDD, through 1 kOhm
vdd vdd 0 PWL(0 {vdd} 2u {vdd} 2.1u 1.0 2.7u 1.0 2.8u {vdd})
venunit en_unit 0 PWL(0 0 0.2u 0 0.201u 1)
ben en_src 0 v = v(vdd) * v(en_unit)
ren en_src en 1k

* the rail's enable net: about 0.3 pF of gates and wiring
xok vdd 0 en eni supply_ok
ceni eni 0 0.3p

.tran 0.5n 4u
.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]
let back = 0.99*v(vdd)[0]
meas tran t_en when v(en)=$&half rise=1
meas tran t_eni when v(eni)=$&half rise=1
meas tran t_back when v(vdd)=$&back rise=1 from=2.5u
let low = v(eni) lt half
meas tran low_time integ low from=2.8u to=3.8u
meas tran idd avg i(vdd) from=1.5u to=1.9u
let enable_delay_ns = 1e9*(t_eni - t_en)
let hold_off_ns = 1e9*low_time
let idd_ua = -1e6*idd
echo "enable_delay_ns = $&enable_delay_ns"
echo "hold_off_ns = $&hold_off_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
