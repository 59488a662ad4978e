* ref8 bench (b): temperature sweep -40..125 C at one corner and supply; box-method tempco.
* Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @VDD@ @VOUT@. Bench-only ideal sources: supply, outputs.
* RESULT: tc_ppm (box: (max - min) / I(27 C) / 165 K, of branch 1), i27, imax, imin (A),
* vce_max (largest npn VCE over the sweep, V). Writes temp_wave.txt (temperature, I(V1)) in its folder.
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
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
dc temp -40 125 1
let ib = i(V1)
let imax = vecmax(ib)
let imin = vecmin(ib)
meas dc i27 find ib at=27
let tc = (imax - imin) / i27 / 165 * 1e6
* the bench's own operating-point check: KCL over the whole sweep
let kclv = abs((-i(VDD) - i(VSS) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)) / (-i(VDD)))
let kcl = vecmax(kclv)
let vq = vecmax(v(x1.a))
let vq2 = vecmax(v(x1.q2n))
let vce = vq
if vq2 > vq
  let vce = vq2
end
echo RESULT kcl=$&kcl tc_ppm=$&tc i27=$&i27 imax=$&imax imin=$&imin vce_max=$&vce
* waveform for the datasheet figure (py/plots.py), after the RESULT line; changes no figure
wrdata temp_wave.txt ib
.endc
.end
