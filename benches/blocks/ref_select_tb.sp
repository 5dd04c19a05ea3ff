ref_select_tb: runts at swept select flips

* ------------------------------------------------------------------------------
* ref_select_tb.sp   select flips swept over one reference period
* ------------------------------------------------------------------------------

* corner: set the model file, .param line and .temp together
*   tt   7nm_TT.pm   vdd 0.700   25 C   cap_scale 1.0   res_scale 1.0
*   ss   7nm_SS.pm   vdd 0.665  125 C   cap_scale 1.2   res_scale 1.2
*   ff   7nm_FF.pm   vdd 0.735  -40 C   cap_scale 0.8   res_scale 0.8
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.700 cap_scale=1.0 res_scale=1.0 wire_scale=1.0
.temp 25

.include ../../circuits/junction.inc
.include ../../circuits/coarse_unit.sp
.include ../../circuits/ref_select.sp
.options method=trap

* ------------------------------------------------------------------------------
* supply, reference and select
* ------------------------------------------------------------------------------

* The supply ramps from zero with uic, because the select latches have no
* reliable DC operating point.
Vdd       vdd      0   PWL(0 0 50p {vdd})
Vss       vss      0   0

* 5.0 GHz, 45 % duty
Vref_5g0  src      src_1 PULSE(0 {vdd} 200.0p 15p 15p 75.00p 200.00p 127)
* 3.2 GHz, 55 % duty
Vref_3g2  src_1    0     PULSE(0 {vdd} 25695.0p 15p 15p 156.88p 312.50p 127)
Rsrc      src      ref 200

* select flips, 10 ps edges, stepped through the period
Vpol_code pol_code 0   PWL(
+ 0.00p 0  1100.00p 0  1110.00p 1  1705.00p 1  1715.00p 0  2310.00p 0
+ 2320.00p 1  2915.00p 1  2925.00p 0  3520.00p 0  3530.00p 1  4125.00p 1
+ 4135.00p 0  4730.00p 0  4740.00p 1  5335.00p 1  5345.00p 0  5940.00p 0
+ 5950.00p 1  6545.00p 1  6555.00p 0  7150.00p 0  7160.00p 1  7755.00p 1
+ 7765.00p 0  8360.00p 0  8370.00p 1  8965.00p 1  8975.00p 0  9570.00p 0
+ 9580.00p 1  10175.00p 1  10185.00p 0  10780.00p 0  10790.00p 1  11385.00p 1
+ 11395.00p 0  11990.00p 0  12000.00p 1  12595.00p 1  12605.00p 0  13200.00p 0
+ 13210.00p 1  13805.00p 1  13815.00p 0  14410.00p 0  14420.00p 1  15015.00p 1
+ 15025.00p 0  15620.00p 0  15630.00p 1  16225.00p 1  16235.00p 0  16830.00p 0
+ 16840.00p 1  17435.00p 1  17445.00p 0  18040.00p 0  18050.00p 1  18645.00p 1
+ 18655.00p 0  19250.00p 0  19260.00p 1  19855.00p 1  19865.00p 0  20460.00p 0
+ 20470.00p 1  21065.00p 1  21075.00p 0  21670.00p 0  21680.00p 1  22275.00p 1
+ 22285.00p 0  22880.00p 0  22890.00p 1  23485.00p 1  23495.00p 0  24090.00p 0
+ 24100.00p 1  24695.00p 1  24705.00p 0  27101.25p 0  27111.25p 1  28046.56p 1
+ 28056.56p 0  28991.88p 0  29001.88p 1  29937.19p 1  29947.19p 0  30882.50p 0
+ 30892.50p 1  31827.81p 1  31837.81p 0  32773.12p 0  32783.12p 1  33718.44p 1
+ 33728.44p 0  34663.75p 0  34673.75p 1  35609.06p 1  35619.06p 0  36554.38p 0
+ 36564.38p 1  37499.69p 1  37509.69p 0  38445.00p 0  38455.00p 1  39390.31p 1
+ 39400.31p 0  40335.62p 0  40345.62p 1  41280.94p 1  41290.94p 0  42226.25p 0
+ 42236.25p 1  43171.56p 1  43181.56p 0  44116.88p 0  44126.88p 1  45062.19p 1
+ 45072.19p 0  46007.50p 0  46017.50p 1  46952.81p 1  46962.81p 0  47898.12p 0
+ 47908.12p 1  48843.44p 1  48853.44p 0  49788.75p 0  49798.75p 1  50734.06p 1
+ 50744.06p 0  51679.38p 0  51689.38p 1  52624.69p 1  52634.69p 0  53570.00p 0
+ 53580.00p 1  54515.31p 1  54525.31p 0  55460.62p 0  55470.62p 1  56405.94p 1
+ 56415.94p 0  57351.25p 0  57361.25p 1  58296.56p 1  58306.56p 0  59241.88p 0
+ 59251.88p 1  60187.19p 1  60197.19p 0  61132.50p 0  61142.50p 1  62077.81p 1
+ 62087.81p 0  63023.12p 0  63033.12p 1  63968.44p 1  63978.44p 0
+ )
Bpol      pol      0   V = {vdd}*v(pol_code)

* ------------------------------------------------------------------------------
* block and load
* ------------------------------------------------------------------------------

Xsel      ref pol line_in vdd vss ref_select

* first coarse unit as the load, passing
Xload     line_in vdd vdd seg1 ret_out vdd vss coarse_unit

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.control
tran 0.5p 65.531n 0 1p uic
let tstop = 6.553094e-08
if time[length(time)-1] < tstop - 1p
  echo "FAIL: transient ended at" $&time[length(time)-1]
  quit 1
end
meas tran vsup find v(vdd) at=1n
let half = vsup/2

* 5.0 GHz: a runt is a phase under 45.0 ps, half the shorter input phase
let wstart = 1.000000e-09
let wend = 2.549500e-08
let nrunt = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 600
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45.0p
      let nrunt = nrunt + 1
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
* polarity check two cycles after each flip, at the middle of the ref high phase
* pol 0 takes the inverted path, so line_in is low there
let nwrong = 0
let i = 0
while i < 40
  let tflip = 1.100000e-09 + i*6.050000e-10
  let tsample = 2.000000e-10 + 2.000000e-10*floor((tflip + 4.000000e-10 - 2.000000e-10)/2.000000e-10) + 5.300000e-11
  meas tran vref find v(ref) at=$&tsample
  meas tran vline find v(line_in) at=$&tsample
  meas tran vpol find v(pol_code) at=$&tsample
  let want = vpol
  let got = 0
  if vline > half
    let got = 1
  end
  if abs(got - want) > 0.5
    let nwrong = nwrong + 1
  end
  let i = i + 1
end
echo "5g0: flips = 40  runts = $&nrunt  edges = $&nedge  wrong polarity = $&nwrong"

* 3.2 GHz: a runt is a phase under 70.3 ps, half the shorter input phase
let wstart = 2.694500e-08
let wend = 6.521844e-08
let nrunt = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 600
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 70.3p
      let nrunt = nrunt + 1
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
* polarity check two cycles after each flip, at the middle of the ref high phase
* pol 0 takes the inverted path, so line_in is low there
let nwrong = 0
let i = 0
while i < 40
  let tflip = 2.710125e-08 + i*9.453125e-10
  let tsample = 2.569500e-08 + 3.125000e-10*floor((tflip + 6.250000e-10 - 2.569500e-08)/3.125000e-10) + 9.393750e-11
  meas tran vref find v(ref) at=$&tsample
  meas tran vline find v(line_in) at=$&tsample
  meas tran vpol find v(pol_code) at=$&tsample
  let want = vpol
  let got = 0
  if vline > half
    let got = 1
  end
  if abs(got - want) > 0.5
    let nwrong = nwrong + 1
  end
  let i = i + 1
end
echo "3g2: flips = 40  runts = $&nrunt  edges = $&nedge  wrong polarity = $&nwrong"
.endc

.end
