cap_driver at a 1.25 V amplitude into an 8 pF pump capacitor

.param vdd=3.3
.param amplitude=1.25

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
Ven en_source 0 PWL(0 0 20n 0 21n {vdd})
Ren en_source en 1k

* phases for the four drivers
Xphase vdd vss clk en enb pu1a pd1a pu1b pd1b pu2a pd2a pu2b pd2b phase_gen
* sense switch and pass stage gates on ENB
Xenb_load vdd enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* drivers, p1a is the one measured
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
save v(vdd) v(gndcp_set) v(clk) v(p1a)
tran 0.02n 365n

* levels from the supplies
let supply = v(vdd)[0]
let low = v(gndcp_set)[0]
let swing = supply - low
let clock_mid = supply/2
let level10 = low + 0.1*swing
let level90 = low + 0.9*swing

* last whole period: p1a rises after the 7th CLK rise and falls after the 7th CLK fall.
* every time starts at -1, because a failed meas keeps the old value.
let t_low_end = -1
let t_high_end = -1
let t_next = -1
meas tran t_low_end when v(clk)=$&clock_mid rise=7
meas tran t_high_end when v(clk)=$&clock_mid fall=7
meas tran t_next when v(clk)=$&clock_mid rise=8

let v_high = -1
let v_low = -1
let t_rise10 = -1
let t_rise90 = -1
let t_fall90 = -1
let t_fall10 = -1
let ok = 0
if t_low_end > 0 & t_high_end > t_low_end & t_next > t_high_end
  meas tran v_low find v(p1a) at=$&t_low_end
  meas tran v_high find v(p1a) at=$&t_high_end
  meas tran t_rise10 when v(p1a)=$&level10 rise=1 from=$&t_low_end to=$&t_high_end
  meas tran t_rise90 when v(p1a)=$&level90 rise=1 from=$&t_low_end to=$&t_high_end
  meas tran t_fall90 when v(p1a)=$&level90 fall=1 from=$&t_high_end to=$&t_next
  meas tran t_fall10 when v(p1a)=$&level10 fall=1 from=$&t_high_end to=$&t_next
  let ok = 1
end
if t_rise10 < 0 | t_rise90 < t_rise10 | t_fall90 < 0 | t_fall10 < t_fall90 | v_high < 0 | v_low < 0
  let ok = 0
end

if ok > 0
  let share_high = (v_high - low)/swing
  let share_low = (supply - v_low)/swing
  let swing_pct = 100*share_high
  if share_low < share_high
    let swing_pct = 100*share_low
  end
  let edge_ns = 1e9*(t_rise90 - t_rise10)
  if t_fall10 - t_fall90 > t_rise90 - t_rise10
    let edge_ns = 1e9*(t_fall10 - t_fall90)
  end
  echo "swing_pct = $&swing_pct"
  echo "edge_ns = $&edge_ns"
else
  echo "cap_driver: an edge of p1a was not found in the last period, no figures"
end
.endc

.end
