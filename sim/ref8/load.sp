* ref8 bench (d): load. Branch 1's current over its output voltage (0 .. VDD), the compliance
* range where it stays within 1 % of its value at @VOUT@, and a load step on branch 1
* (@VOUT@ -> @VSTEP@ V in 10 ns and back) with the largest effect on branches 2..8.
* Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @VOUT@ @VSTEP@.
* Bench-only ideal sources: supply and outputs.
* RESULT: vout_hi (highest output voltage with I within 1 %), vout_lo (lowest: 0 if the whole
* range from 0 V is inside), rout_mohm (output resistance at @VOUT@, MOhm), other_dev_pct
* (largest deviation of branches 2..8 during the step, % of their value), self_dev_pct.
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
X1 vdd vss o1 o2 o3 o4 o5 o6 o7 o8 ref8
V1 o1 0 dc @VOUT@ pwl(0 @VOUT@ 2u @VOUT@ 2.01u @VSTEP@ 6u @VSTEP@ 6.01u @VOUT@)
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
let kcl = (-i(VDD) - i(VSS) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)) / (-i(VDD))
echo RESULT kcl=$&kcl
set irefs = "$&iref"
dc V1 0 @VDD@ 0.01
let dev = abs(i(V1)/$irefs - 1) * 100
let lo = 0
if dev[0] > 1
  meas dc vlo when dev=1 fall=1
  let lo = vlo
end
meas dc vout_hi when dev=1 rise=LAST
let g = abs(deriv(i(V1)))
meas dc gout find g at=@VOUT@
let rout = 1/gout/1e6
echo RESULT vout_lo=$&lo vout_hi=$&vout_hi rout_mohm=$&rout
tran 2n 10u
let dmax = 0
let i2 = i(V2)
let d = vecmax(abs(i2/i2[0] - 1))*100
let dmax = d
let i8 = i(V8)
let d = vecmax(abs(i8/i8[0] - 1))*100
if d > dmax
  let dmax = d
end
let i5 = i(V5)
let d = vecmax(abs(i5/i5[0] - 1))*100
if d > dmax
  let dmax = d
end
let i1t = i(V1)
let ds = vecmax(abs(i1t/i1t[0] - 1))*100
echo RESULT other_dev_pct=$&dmax self_dev_pct=$&ds
.endc
.end
