* ref8 bench (e): start-up. Supply ramps 0 -> @VDD@ in @TR@ s; time until every branch is within
* 1 % of its final value, proof the zero state is left (final branch current), and the largest
* npn VCE during the ramp. Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @VOUT@ @TR@ @TSTOP@
* @TSTEP@. Bench-only ideal sources: supply and outputs.
* RESULT: t_settle_us (from t = 0), t_after_ramp_us (from the end of the ramp; 0 if settled by
* then), ifin_min (smallest final branch current, A), vce_max (V), lost (1 if a branch ended
* below half its nominal: zero state not left). Writes startup_wave.txt (t, I(V1), t, V(A), t,
* V(Q2N), t, VDD) in its folder.
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
.temp @TEMP@
.option method=@METHOD@
VDD vdd 0 pwl(0 0 @TR@ @VDD@)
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
tran @TSTEP@ @TSTOP@
let n = length(time) - 1
let d = abs(i(V1)/i(V1)[n] - 1)
let d2 = abs(i(V2)/i(V2)[n] - 1)
let d = d + (d2 - d) * (d2 gt d)
let d3 = abs(i(V4)/i(V4)[n] - 1)
let d = d + (d3 - d) * (d3 gt d)
let d4 = abs(i(V6)/i(V6)[n] - 1)
let d = d + (d4 - d) * (d4 gt d)
let d5 = abs(i(V8)/i(V8)[n] - 1)
let d = d + (d5 - d) * (d5 gt d)
let d6 = abs(i(V3)/i(V3)[n] - 1)
let d = d + (d6 - d) * (d6 gt d)
let d7 = abs(i(V5)/i(V5)[n] - 1)
let d = d + (d7 - d) * (d7 gt d)
let d8 = abs(i(V7)/i(V7)[n] - 1)
let d = d + (d8 - d) * (d8 gt d)
let dpct = d*100
meas tran tl when dpct=1 cross=LAST
let ts = tl*1e6
let ta = (tl - @TR@)*1e6
if ta < 0
  let ta = 0
end
let ifin = i(V1)[n]
let va = vecmax(v(x1.a))
let vb = vecmax(v(x1.q2n))
let vce = va + (vb - va) * (vb gt va)
let lost = ifin lt 5e-6
* the bench's own operating-point check: KCL at the end of the run
let kclv = (-i(VDD) - i(VSS) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)) / (-i(VDD))
let kcl = kclv[n]
let tend = time[n]
echo RESULT tend=$&tend kcl=$&kcl t_settle_us=$&ts t_after_ramp_us=$&ta ifin_min=$&ifin vce_max=$&vce lost=$&lost
* waveform for the datasheet figure (py/plots.py), after the RESULT line; changes no figure
wrdata startup_wave.txt i(V1) v(x1.a) v(x1.q2n) v(vdd)
.endc
.end
