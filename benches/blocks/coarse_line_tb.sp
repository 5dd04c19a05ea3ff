coarse_line_tb: coarse line delay per code and runts at coarse steps

* ------------------------------------------------------------------------------
* coarse_line_tb.sp   coarse line delay, step and runt count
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
.include ../../circuits/coarse_line.sp
.include ../../circuits/ref_select.sp
.options method=trap

* ------------------------------------------------------------------------------
* comparison line without retiming
* ------------------------------------------------------------------------------

* Same NANDs and wire loads as coarse_unit, but ctl reaches the gates at once.
.subckt coarse_unit_direct in ret_in ctl out ret_out vdd vss
Nturn_p   turn     ctl      vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: static control
Nturn_n   turn     ctl      vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: static control
Npass_p   pass     turn     vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Npass_n   pass     turn     vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Nfwd_pa   out      in       vdd      vdd  pmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: as in coarse_unit
Nfwd_pb   out      pass     vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: as in coarse_unit
Nfwd_na   out      in       fwd_s    vss  nmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: as in coarse_unit
Nfwd_nb   fwd_s    pass     vss      vss  nmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: as in coarse_unit
Nturn_pa  turn_b   in       vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Nturn_pb  turn_b   turn     vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: as in coarse_unit
Nturn_na  turn_b   in       turn_s   vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Nturn_nb  turn_s   turn     vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Nret_pa   ret_out  ret_in   vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Nret_pb   ret_out  turn_b   vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Nret_na   ret_out  ret_in   ret_s    vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Nret_nb   ret_s    turn_b   vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as in coarse_unit
Cout      out      vss {1f*cap_scale*wire_scale}
Cret_out  ret_out  vss {0.15f*cap_scale*wire_scale}
Cturn_b   turn_b   vss {0.15f*cap_scale*wire_scale}
Cturn     turn     vss {0.15f*cap_scale*wire_scale}
Cpass     pass     vss {0.15f*cap_scale*wire_scale}
.ends coarse_unit_direct

.subckt coarse_line_direct in
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8
+ coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17
+ out vdd vss
Xunit0   in     ret1   coarse0   seg1   out    vdd vss coarse_unit_direct
Xunit1   seg1   ret2   coarse1   seg2   ret1   vdd vss coarse_unit_direct
Xunit2   seg2   ret3   coarse2   seg3   ret2   vdd vss coarse_unit_direct
Xunit3   seg3   ret4   coarse3   seg4   ret3   vdd vss coarse_unit_direct
Xunit4   seg4   ret5   coarse4   seg5   ret4   vdd vss coarse_unit_direct
Xunit5   seg5   ret6   coarse5   seg6   ret5   vdd vss coarse_unit_direct
Xunit6   seg6   ret7   coarse6   seg7   ret6   vdd vss coarse_unit_direct
Xunit7   seg7   ret8   coarse7   seg8   ret7   vdd vss coarse_unit_direct
Xunit8   seg8   ret9   coarse8   seg9   ret8   vdd vss coarse_unit_direct
Xunit9   seg9   ret10  coarse9   seg10  ret9   vdd vss coarse_unit_direct
Xunit10  seg10  ret11  coarse10  seg11  ret10  vdd vss coarse_unit_direct
Xunit11  seg11  ret12  coarse11  seg12  ret11  vdd vss coarse_unit_direct
Xunit12  seg12  ret13  coarse12  seg13  ret12  vdd vss coarse_unit_direct
Xunit13  seg13  ret14  coarse13  seg14  ret13  vdd vss coarse_unit_direct
Xunit14  seg14  ret15  coarse14  seg15  ret14  vdd vss coarse_unit_direct
Xunit15  seg15  ret16  coarse15  seg16  ret15  vdd vss coarse_unit_direct
Xunit16  seg16  ret17  coarse16  seg17  ret16  vdd vss coarse_unit_direct
Xunit17  seg17  seg18  coarse17  seg18  ret17  vdd vss coarse_unit_direct
.ends coarse_line_direct

* ------------------------------------------------------------------------------
* supply, reference and codes
* ------------------------------------------------------------------------------

* The supply ramps from zero with uic. A DC operating point would have to
* place every holding latch, and at -40 C it settles on their metastable
* point or fails to converge.
Vdd       vdd      0   PWL(0 0 50p {vdd})
Vss       vss      0   0

* 3.2 GHz with 55 % duty for the delay sweep, then 5.0 GHz with 45 % duty
Vref_a    src      src_b PULSE(0 {vdd} 200p 15p 15p 156.88p 312.50p 76)
Vref_b    src_b    0   PULSE(0 {vdd} 24800p 15p 15p 75p 200p)
Rsrc      src      ref 200
Vpol      pol      0   0

* coarse code as a voltage, one unit per code, 10 ps steps
Vcode     code     0   PWL(
+ 0.0p 0  1543.8p 0  1553.8p 1  2793.8p 1  2803.8p 2  4043.8p 2
+ 4053.8p 3  5293.8p 3  5303.8p 4  6543.7p 4  6553.7p 5  7793.8p 5
+ 7803.8p 6  9043.8p 6  9053.8p 7  10293.8p 7  10303.8p 8  11543.8p 8
+ 11553.8p 9  12793.8p 9  12803.8p 10  14043.8p 10  14053.8p 11  15293.8p 11
+ 15303.8p 12  16543.8p 12  16553.8p 13  17793.8p 13  17803.8p 14  19043.7p 14
+ 19053.8p 15  20293.8p 15  20303.8p 16  21543.8p 16  21553.8p 17  25200.0p 17
+ 25210.0p 8  26201.0p 8  26211.0p 9  26606.0p 9  26616.0p 8  27011.0p 8
+ 27021.0p 9  27416.0p 9  27426.0p 8  27821.0p 8  27831.0p 9  28226.0p 9
+ 28236.0p 8  28631.0p 8  28641.0p 9  29036.0p 9  29046.0p 8  29441.0p 8
+ 29451.0p 9  29846.0p 9  29856.0p 8  30251.0p 8  30261.0p 9  30656.0p 9
+ 30666.0p 8  31061.0p 8  31071.0p 9  31466.0p 9  31476.0p 8  31871.0p 8
+ 31881.0p 9  32276.0p 9  32286.0p 8  32681.0p 8  32691.0p 9  33086.0p 9
+ 33096.0p 8  33491.0p 8  33501.0p 9  33896.0p 9  33906.0p 8  34301.0p 8
+ 34311.0p 9  34706.0p 9  34716.0p 8  35111.0p 8  35121.0p 9  35516.0p 9
+ 35526.0p 8  35921.0p 8  35931.0p 9  36326.0p 9  36336.0p 8  36731.0p 8
+ 36741.0p 9  37136.0p 9  37146.0p 8  37541.0p 8  37551.0p 9  37946.0p 9
+ 37956.0p 8  38351.0p 8  38361.0p 9  38756.0p 9  38766.0p 8  39161.0p 8
+ 39171.0p 9  39566.0p 9  39576.0p 8  39971.0p 8  39981.0p 9  40376.0p 9
+ 40386.0p 8  40781.0p 8  40791.0p 9  41186.0p 9  41196.0p 8  41591.0p 8
+ 41601.0p 9  41996.0p 9  42006.0p 8  42801.0p 8  42811.0p 9  43801.0p 9
+ 43811.0p 10  44206.0p 10  44216.0p 9  44611.0p 9  44621.0p 10  45016.0p 10
+ 45026.0p 9  45421.0p 9  45431.0p 10  45826.0p 10  45836.0p 9  46231.0p 9
+ 46241.0p 10  46636.0p 10  46646.0p 9  47041.0p 9  47051.0p 10  47446.0p 10
+ 47456.0p 9  47851.0p 9  47861.0p 10  48256.0p 10  48266.0p 9  48661.0p 9
+ 48671.0p 10  49066.0p 10  49076.0p 9  49471.0p 9  49481.0p 10  49876.0p 10
+ 49886.0p 9  50281.0p 9  50291.0p 10  50686.0p 10  50696.0p 9  51091.0p 9
+ 51101.0p 10  51496.0p 10  51506.0p 9  51901.0p 9  51911.0p 10  52306.0p 10
+ 52316.0p 9  52711.0p 9  52721.0p 10  53116.0p 10  53126.0p 9  53521.0p 9
+ 53531.0p 10  53926.0p 10  53936.0p 9  54331.0p 9  54341.0p 10  54736.0p 10
+ 54746.0p 9  55141.0p 9  55151.0p 10  55546.0p 10  55556.0p 9  55951.0p 9
+ 55961.0p 10  56356.0p 10  56366.0p 9  56761.0p 9  56771.0p 10  57166.0p 10
+ 57176.0p 9  57571.0p 9  57581.0p 10  57976.0p 10  57986.0p 9  58381.0p 9
+ 58391.0p 10  58786.0p 10  58796.0p 9  59191.0p 9  59201.0p 10  59596.0p 10
+ 59606.0p 9  60401.0p 9  60411.0p 8  61401.0p 8  61411.0p 12  61806.0p 12
+ 61816.0p 8  62211.0p 8  62221.0p 12  62616.0p 12  62626.0p 8  63021.0p 8
+ 63031.0p 12  63426.0p 12  63436.0p 8  63831.0p 8  63841.0p 12  64236.0p 12
+ 64246.0p 8  64641.0p 8  64651.0p 12  65046.0p 12  65056.0p 8  65451.0p 8
+ 65461.0p 12  65856.0p 12  65866.0p 8  66261.0p 8  66271.0p 12  66666.0p 12
+ 66676.0p 8  67071.0p 8  67081.0p 12  67476.0p 12  67486.0p 8  67881.0p 8
+ 67891.0p 12  68286.0p 12  68296.0p 8  68691.0p 8  68701.0p 12  69096.0p 12
+ 69106.0p 8  69501.0p 8  69511.0p 12  69906.0p 12  69916.0p 8  70311.0p 8
+ 70321.0p 12  70716.0p 12  70726.0p 8  71121.0p 8  71131.0p 12  71526.0p 12
+ 71536.0p 8  71931.0p 8  71941.0p 12  72336.0p 12  72346.0p 8  72741.0p 8
+ 72751.0p 12  73146.0p 12  73156.0p 8  73551.0p 8  73561.0p 12  73956.0p 12
+ 73966.0p 8  74361.0p 8  74371.0p 12  74766.0p 12  74776.0p 8  75171.0p 8
+ 75181.0p 12  75576.0p 12  75586.0p 8  75981.0p 8  75991.0p 12  76386.0p 12
+ 76396.0p 8  76791.0p 8  76801.0p 12  77196.0p 12  77206.0p 8  78001.0p 8
+ 78011.0p 9  79001.0p 9  79011.0p 13  79406.0p 13  79416.0p 9  79811.0p 9
+ 79821.0p 13  80216.0p 13  80226.0p 9  80621.0p 9  80631.0p 13  81026.0p 13
+ 81036.0p 9  81431.0p 9  81441.0p 13  81836.0p 13  81846.0p 9  82241.0p 9
+ 82251.0p 13  82646.0p 13  82656.0p 9  83051.0p 9  83061.0p 13  83456.0p 13
+ 83466.0p 9  83861.0p 9  83871.0p 13  84266.0p 13  84276.0p 9  84671.0p 9
+ 84681.0p 13  85076.0p 13  85086.0p 9  85481.0p 9  85491.0p 13  85886.0p 13
+ 85896.0p 9  86291.0p 9  86301.0p 13  86696.0p 13  86706.0p 9  87101.0p 9
+ 87111.0p 13  87506.0p 13  87516.0p 9  87911.0p 9  87921.0p 13  88316.0p 13
+ 88326.0p 9  88721.0p 9  88731.0p 13  89126.0p 13  89136.0p 9  89531.0p 9
+ 89541.0p 13  89936.0p 13  89946.0p 9  90341.0p 9  90351.0p 13  90746.0p 13
+ 90756.0p 9  91151.0p 9  91161.0p 13  91556.0p 13  91566.0p 9  91961.0p 9
+ 91971.0p 13  92366.0p 13  92376.0p 9  92771.0p 9  92781.0p 13  93176.0p 13
+ 93186.0p 9  93581.0p 9  93591.0p 13  93986.0p 13  93996.0p 9  94391.0p 9
+ 94401.0p 13  94796.0p 13  94806.0p 9
+ )
Bcoarse0   coarse0   0   V = {vdd}*min(max(v(code)-0, 0), 1)
Bcoarse1   coarse1   0   V = {vdd}*min(max(v(code)-1, 0), 1)
Bcoarse2   coarse2   0   V = {vdd}*min(max(v(code)-2, 0), 1)
Bcoarse3   coarse3   0   V = {vdd}*min(max(v(code)-3, 0), 1)
Bcoarse4   coarse4   0   V = {vdd}*min(max(v(code)-4, 0), 1)
Bcoarse5   coarse5   0   V = {vdd}*min(max(v(code)-5, 0), 1)
Bcoarse6   coarse6   0   V = {vdd}*min(max(v(code)-6, 0), 1)
Bcoarse7   coarse7   0   V = {vdd}*min(max(v(code)-7, 0), 1)
Bcoarse8   coarse8   0   V = {vdd}*min(max(v(code)-8, 0), 1)
Bcoarse9   coarse9   0   V = {vdd}*min(max(v(code)-9, 0), 1)
Bcoarse10  coarse10  0   V = {vdd}*min(max(v(code)-10, 0), 1)
Bcoarse11  coarse11  0   V = {vdd}*min(max(v(code)-11, 0), 1)
Bcoarse12  coarse12  0   V = {vdd}*min(max(v(code)-12, 0), 1)
Bcoarse13  coarse13  0   V = {vdd}*min(max(v(code)-13, 0), 1)
Bcoarse14  coarse14  0   V = {vdd}*min(max(v(code)-14, 0), 1)
Bcoarse15  coarse15  0   V = {vdd}*min(max(v(code)-15, 0), 1)
Bcoarse16  coarse16  0   V = {vdd}*min(max(v(code)-16, 0), 1)
Bcoarse17  coarse17  0   V = {vdd}*min(max(v(code)-17, 0), 1)

* ------------------------------------------------------------------------------
* blocks and loads
* ------------------------------------------------------------------------------

Xsel      ref pol line_in vdd vss ref_select
Xline     line_in
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8
+ coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17
+ out vdd vss coarse_line
Xdirect   line_in
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8
+ coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17
+ out_d vdd vss coarse_line_direct

* fine line input stand-in, a 2-fin inverter with its wire load
Nload_p   load     out      vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: fine stage input
Nload_n   load     out      vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: fine stage input
Cload     load     vss {0.15f*cap_scale*wire_scale}
Nload_dp  load_d   out_d    vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: fine stage input
Nload_dn  load_d   out_d    vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: fine stage input
Cload_d   load_d   vss {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.control
tran 0.5p 95.801n 0 1p uic
let tstop = 9.580100e-08
if time[length(time)-1] < tstop - 1p
  echo "FAIL: transient ended at" $&time[length(time)-1]
  quit 1
end
meas tran vsup find v(vdd) at=22.700n
let half = vsup/2

* delay per code, rising and falling, from line_in to out
* The first output edge after a settled input edge at code 0 fixes the
* index offset between input and output edges, which holds because the
* code only rises here and no edge is lost.
let tfirst = 8.250000e-10
meas tran tin0 when v(line_in)=$&half rise=1 from=$&tfirst
meas tran tout0 when v(out)=$&half rise=1 from=$&tin0
let k = 1
while k < 40
  meas tran tk when v(out)=$&half rise=$&k
  if tk > tout0 - 1p
    break
  end
  let k = k + 1
end
let kout0 = k
let k = 1
while k < 40
  meas tran tk when v(line_in)=$&half rise=$&k
  if tk > tin0 - 1p
    break
  end
  let k = k + 1
end
let shift = kout0 - k
let delay_rise = vector(18)
let delay_fall = vector(18)
let code = 0
while code < 18
  let twin = 2.000000e-10 + (code*4 + 2)*3.125000e-10
  meas tran tr when v(line_in)=$&half rise=1 from=$&twin
  meas tran tf when v(line_in)=$&half fall=1 from=$&twin
  let k = code*4 + 1
  while k < 200
    meas tran tk when v(line_in)=$&half rise=$&k
    if tk > tr - 1p
      break
    end
    let k = k + 1
  end
  let kor = k + shift
  let k = code*4 + 1
  while k < 200
    meas tran tk when v(line_in)=$&half fall=$&k
    if tk > tf - 1p
      break
    end
    let k = k + 1
  end
  let kof = k + shift
  meas tran tor when v(out)=$&half rise=$&kor
  meas tran tof when v(out)=$&half fall=$&kof
  let delay_rise[code] = tor - tr
  let delay_fall[code] = tof - tf
  let code = code + 1
end
let delay_mean = (delay_rise + delay_fall)/2
let pwd = delay_rise - delay_fall
echo
echo "code  rise_ps  fall_ps  distortion_ps"
let code = 0
while code < 18
  let r = delay_rise[code]*1e12
  let f = delay_fall[code]*1e12
  let p = pwd[code]*1e12
  echo "$&code  $&r  $&f  $&p"
  let code = code + 1
end
let span = (delay_mean[16] - delay_mean[1])*1e12
let step_mean = span/15
let step_min = 1
let step_max = 0
let code = 1
while code < 18
  let s = delay_mean[code] - delay_mean[code-1]
  if s < step_min
    let step_min = s
  end
  if s > step_max
    let step_max = s
  end
  let code = code + 1
end
let step_min = step_min*1e12
let step_max = step_max*1e12
let delay_code0 = delay_mean[0]*1e12
let pwd_max = vecmax(abs(pwd))*1e12
echo "delay_code0_ps = $&delay_code0"
echo "inner_span_ps = $&span"
echo "step_mean_ps = $&step_mean"
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
echo "distortion_max_ps = $&pwd_max"

* runts at coarse steps, 5.0 GHz, 45 % duty
* A runt is an output phase under 45 ps, half the 90 ps short input phase.
* Changes alternate up and down, so the parity of the last change before a
* runt names its direction. An edge already past the new turn point can be
* cut short there, so half the line delay is taken off before that lookup.
* Each edge loop ends on a failing meas.

let wstart = 2.580100e-08
let wend = 4.280100e-08
echo "case one_step_even: code 8 to 9 and back, 40 changes"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[8] - 2.620100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  retimed: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out_d)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[8] - 2.620100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  direct: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"

let wstart = 4.340100e-08
let wend = 6.040100e-08
echo "case one_step_odd: code 9 to 10 and back, 40 changes"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[9] - 4.380100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  retimed: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out_d)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[9] - 4.380100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  direct: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"

let wstart = 6.100100e-08
let wend = 7.800100e-08
echo "case four_step_even: code 8 to 12 and back, 40 changes"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[8] - 6.140100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  retimed: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out_d)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[8] - 6.140100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  direct: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"

let wstart = 7.860100e-08
let wend = 9.560100e-08
echo "case four_step_odd: code 9 to 13 and back, 40 changes"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[9] - 7.900100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  retimed: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"
let nup = 0
let ndown = 0
let nedge = 0
let tprev = wstart
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(out_d)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= tprev
    break
  end
  if k > 1
    if tk - tprev < 45p
      let event = floor((tk - 0.5*delay_mean[9] - 7.900100e-08)/4.050000e-10)
      if event - 2*floor(event/2) > 0.5
        let ndown = ndown + 1
      else
        let nup = nup + 1
      end
    end
  end
  let tprev = tk
  let nedge = k
  let k = k + 1
end
let nin = 0
let k = 1
while k < 400
  let tk = 0
  meas tran tk when v(line_in)=$&half cross=$&k from=$&wstart to=$&wend
  if tk <= 0
    break
  end
  let nin = k
  let k = k + 1
end
echo "  direct: runts after up = $&nup  after down = $&ndown  output edges = $&nedge  input edges = $&nin"
.endc

.end
