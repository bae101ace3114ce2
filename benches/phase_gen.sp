phase_gen driving four cap_drivers, non-overlap gaps at the driver outputs

.param vdd=3.3
.param amplitude=1.5

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* GNDCP held one amplitude below VDD, decoupled like the pass stage
Vgndcp gndcp_set 0 {vdd-amplitude}
Rgndcp gndcp_set gndcp 10
Xgndcp_decap gndcp vdd sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* clock and enable
Vclk clk_source 0 PULSE(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_source clk 1k
Ven en_source 0 PWL(0 0 200n 0 201n {vdd})
Ren en_source en 1k

Xphase vdd vss clk en enb pu1a pd1a pu1b pd1b pu2a pd2a pu2b pd2b phase_gen
* sense switch and pass stage gates on ENB
Xenb_load vdd enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* drivers
Xdriver1a vdd vss gndcp pu1a pd1a p1a cap_driver
Xdriver1b vdd vss gndcp pu1b pd1b p1b cap_driver
Xdriver2a vdd vss gndcp pu2a pd2a p2a cap_driver
Xdriver2b vdd vss gndcp pu2b pd2b p2b cap_driver

* pump capacitors, top plate through the 1 kOhm switch to a DC level
* Cbottom is the bottom plate to substrate, estimated at 10% of the capacitor.
Xcap1a top1a p1a sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
Xswitch1a top1a vdd vss sky130_fd_pr__res_high_po W=1 L=1.9 mult=1 m=1
Cbottom1a p1a vss 0.8p
Xcap1b top1b p1b sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
Xswitch1b top1b vdd vss sky130_fd_pr__res_high_po W=1 L=1.9 mult=1 m=1
Cbottom1b p1b vss 0.8p
Xcap2a top2a p2a sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
Xswitch2a top2a vdd vss sky130_fd_pr__res_high_po W=1 L=1.9 mult=1 m=1
Cbottom2a p2a vss 0.8p
Xcap2b top2b p2b sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
Xswitch2b top2b vdd vss sky130_fd_pr__res_high_po W=1 L=1.9 mult=1 m=1
Cbottom2b p2b vss 0.8p

.control
set num_threads=1
save v(vdd) v(gndcp_set) v(clk) v(p1a) v(p1b) v(p2a) v(p2b)
tran 0.02n 560n

* levels from the supplies
let supply = v(vdd)[0]
let swing = supply - v(gndcp_set)[0]
let clock_mid = supply/2
let mid = supply - swing/2

* eight CLK edges from 300 ns. In each half period the falling C1 output must cross
* mid-amplitude before the rising one, and the rising C2 output before the falling one.
* every time starts at -1, because a failed meas keeps the old value.
let c1_gap = 1
let c2_gap = 1
let missing = 0
let t_start = 300n
let edge = 0
while edge < 4
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  meas tran t_rise when v(clk)=$&clock_mid rise=1 from=$&t_start
  meas tran t_fall when v(clk)=$&clock_mid fall=1 from=$&t_rise
  meas tran t_next when v(clk)=$&clock_mid rise=1 from=$&t_fall
  if t_rise < 0 | t_fall < t_rise | t_next < t_fall
    let missing = missing + 1
    break
  end

  * CLK high: P1B and P2A fall, P1A and P2B rise
  let t_p1a = -1
  let t_p1b = -1
  let t_p2a = -1
  let t_p2b = -1
  meas tran t_p1b when v(p1b)=$&mid fall=1 from=$&t_rise to=$&t_fall
  meas tran t_p1a when v(p1a)=$&mid rise=1 from=$&t_rise to=$&t_fall
  meas tran t_p2b when v(p2b)=$&mid rise=1 from=$&t_rise to=$&t_fall
  meas tran t_p2a when v(p2a)=$&mid fall=1 from=$&t_rise to=$&t_fall
  if t_p1a < 0 | t_p1b < 0 | t_p2a < 0 | t_p2b < 0
    let missing = missing + 1
  end
  if t_p1a - t_p1b < c1_gap
    let c1_gap = t_p1a - t_p1b
  end
  if t_p2a - t_p2b < c2_gap
    let c2_gap = t_p2a - t_p2b
  end

  * CLK low: P1A and P2B fall, P1B and P2A rise
  let t_p1a = -1
  let t_p1b = -1
  let t_p2a = -1
  let t_p2b = -1
  meas tran t_p1a when v(p1a)=$&mid fall=1 from=$&t_fall to=$&t_next
  meas tran t_p1b when v(p1b)=$&mid rise=1 from=$&t_fall to=$&t_next
  meas tran t_p2a when v(p2a)=$&mid rise=1 from=$&t_fall to=$&t_next
  meas tran t_p2b when v(p2b)=$&mid fall=1 from=$&t_fall to=$&t_next
  if t_p1a < 0 | t_p1b < 0 | t_p2a < 0 | t_p2b < 0
    let missing = missing + 1
  end
  if t_p1b - t_p1a < c1_gap
    let c1_gap = t_p1b - t_p1a
  end
  if t_p2b - t_p2a < c2_gap
    let c2_gap = t_p2b - t_p2a
  end

  let t_start = t_next - 1n
  let edge = edge + 1
end

if missing = 0
  let c1_gap_ns = 1e9*c1_gap
  let c2_gap_ns = 1e9*c2_gap
  echo "c1_gap_ns = $&c1_gap_ns"
  echo "c2_gap_ns = $&c2_gap_ns"
else
  echo "phase_gen: $&missing half periods without every driver edge, no figures"
end
.endc

.end
