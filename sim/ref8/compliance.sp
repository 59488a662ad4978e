* ref8 bench (i): compliance. Branch 1's current over its output voltage (0 .. VDD) with the
* other seven held at @VOUT@ V: the highest output voltage at which it stays within 1 % of its value
* at @VOUT@ V, as headroom below VDD (the datasheet states 0 V .. VDD - 0.7 V), and the lowest.
* Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @VOUT@. Bench-only ideal sources.
* RESULT: headroom_v (VDD - the highest output voltage within 1 %), vout_hi, vout_lo (0 when the
* range reaches 0 V), kcl (relative KCL residual of the operating point).
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
X1 vdd vss o1 o2 o3 o4 o5 o6 o7 o8 ref8
V1 o1 0 @VOUT@
V2 o2 0 @VOUT@
V3 o3 0 @VOUT@
V4 o4 0 @VOUT@
V5 o5 0 @VOUT@
V6 o6 0 @VOUT@
V7 o7 0 @VOUT@
V8 o8 0 @VOUT@
.control
op
let iref = i(V1)
set irefs = "$&iref"
let kcl = (-i(VDD) - i(VSS) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)) / (-i(VDD))
echo RESULT kcl=$&kcl
dc V1 0 @VDD@ 0.005
let dev = abs(i(V1)/$irefs - 1) * 100
let lo = 0
if dev[0] > 1
  meas dc vlo when dev=1 fall=1
  let lo = vlo
end
meas dc vhi when dev=1 rise=LAST
let hr = @VDD@ - vhi
echo RESULT headroom_v=$&hr vout_hi=$&vhi vout_lo=$&lo
.endc
.end
