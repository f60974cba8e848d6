glitch_tspcff_1: wrong-way Q excursion of aglet_tspcff_1 through CLK edges with D = Q held
* q_peak is the largest excursion over the windows below, as a share of VDD. Edges 0 and 6 capture
* a new value and are not judged. Slews are 20% to 80%, so a linear ramp lasts slew / 0.6.
* A measure that finds nothing keeps its sentinel, and the run stops with an error.
.param vdd=1.8
.param tfast={0.01n/0.6} tslow={1.0n/0.6}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VCLK clk 0 PWL(0 0 2n 0 {2n+tfast} {vdd} 6n {vdd}
+ {6n+tfast} 0 10n 0 {10n+tfast} {vdd} 14n {vdd}
+ {14n+tslow} 0 18n 0 {18n+tslow} {vdd} 22n {vdd}
+ {22n+tslow} 0 26n 0 {26n+tfast} {vdd} 30n {vdd}
+ {30n+tfast} 0 34n 0 {34n+tfast} {vdd} 38n {vdd}
+ {38n+tslow} 0 42n 0 {42n+tslow} {vdd} 46n {vdd}
+ {46n+tslow} 0)
VD d 0 PWL(0 0 24n 0 24.05n {vdd})
Xdut clk d vgnd vgnd vpwr vpwr q aglet_tspcff_1
CQ q vgnd 0.5f
.control
tran 10p 50n 0 20p
meas tran vsup find v(vpwr) at=1n
* ngspice gives 0 for a max or min window past the end of the run, so the end is checked first
let t_end = -1e9
meas tran t_end find v(vpwr) at=49.999n
if t_end lt -1e8
  echo Error: the run ended before the last window
  quit 1
end
let q0_fall_fast = 1e9
meas tran q0_fall_fast max v(q) from=6n to=9.999n
let x_q0_fall_fast = q0_fall_fast/vsup
let q0_rise_fast = 1e9
meas tran q0_rise_fast max v(q) from=10n to=13.999n
let x_q0_rise_fast = q0_rise_fast/vsup
let q0_fall_slow = 1e9
meas tran q0_fall_slow max v(q) from=14n to=17.999n
let x_q0_fall_slow = q0_fall_slow/vsup
let q0_rise_slow = 1e9
meas tran q0_rise_slow max v(q) from=18n to=21.999n
let x_q0_rise_slow = q0_rise_slow/vsup
let q0_fall_slow2 = 1e9
meas tran q0_fall_slow2 max v(q) from=22n to=25.999n
let x_q0_fall_slow2 = q0_fall_slow2/vsup
let q1_fall_fast = -1e9
meas tran q1_fall_fast min v(q) from=30n to=33.999n
let x_q1_fall_fast = (vsup - q1_fall_fast)/vsup
let q1_rise_fast = -1e9
meas tran q1_rise_fast min v(q) from=34n to=37.999n
let x_q1_rise_fast = (vsup - q1_rise_fast)/vsup
let q1_fall_slow = -1e9
meas tran q1_fall_slow min v(q) from=38n to=41.999n
let x_q1_fall_slow = (vsup - q1_fall_slow)/vsup
let q1_rise_slow = -1e9
meas tran q1_rise_slow min v(q) from=42n to=45.999n
let x_q1_rise_slow = (vsup - q1_rise_slow)/vsup
let q1_fall_slow2 = -1e9
meas tran q1_fall_slow2 min v(q) from=46n to=49.999n
let x_q1_fall_slow2 = (vsup - q1_fall_slow2)/vsup
let pk0 = (x_q0_fall_fast + x_q0_rise_fast + abs(x_q0_fall_fast - x_q0_rise_fast))/2
let pk1 = (pk0 + x_q0_fall_slow + abs(pk0 - x_q0_fall_slow))/2
let pk2 = (pk1 + x_q0_rise_slow + abs(pk1 - x_q0_rise_slow))/2
let pk3 = (pk2 + x_q0_fall_slow2 + abs(pk2 - x_q0_fall_slow2))/2
let pk4 = (pk3 + x_q1_fall_fast + abs(pk3 - x_q1_fall_fast))/2
let pk5 = (pk4 + x_q1_rise_fast + abs(pk4 - x_q1_rise_fast))/2
let pk6 = (pk5 + x_q1_fall_slow + abs(pk5 - x_q1_fall_slow))/2
let pk7 = (pk6 + x_q1_rise_slow + abs(pk6 - x_q1_rise_slow))/2
let pk8 = (pk7 + x_q1_fall_slow2 + abs(pk7 - x_q1_fall_slow2))/2
let q_peak = pk8
if q_peak gt 1e6
  echo Error: a glitch measure found nothing
  quit 1
end
print x_q0_fall_fast x_q0_rise_fast x_q0_fall_slow x_q0_rise_slow x_q0_fall_slow2 x_q1_fall_fast x_q1_rise_fast x_q1_fall_slow x_q1_rise_slow x_q1_fall_slow2
print q_peak
quit 0
.endc
.end
