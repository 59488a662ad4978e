* ref8 bench (e): start-up. Supply ramps 0 -> @VDD@ in @TR@ s; time until every branch is within
* 1 % of its final value, proof the zero state is left (final branch current), and the largest
* npn VCE during the ramp. Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @RLOAD@ @TR@ @TSTOP@
* @TSTEP@. Bench-only ideal elements: the supply and the 0 V meters; the loads are plain resistors.
* Loads follow the supply: each branch drives @RLOAD@ ohm to VSS (VOUT / 10 uA: the branch sits at
* VOUT at its nominal current), as in sim/ref8/brownout.sp. A voltage source cannot be the load of a
* start-up: at VDD = 0 it would hold the outputs at VOUT, above the unpowered block's VDD, and drive
* current back into it; on the extracted view that start made ngspice abort at the initial point
* (timestep too small) or settle, depending on kpex's node order. A resistor holds 0 V at 0 A.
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
V1 o1 l1 0
V2 o2 l2 0
V3 o3 l3 0
V4 o4 l4 0
V5 o5 l5 0
V6 o6 l6 0
V7 o7 l7 0
V8 o8 l8 0
RL1 l1 0 @RLOAD@
RL2 l2 0 @RLOAD@
RL3 l3 0 @RLOAD@
RL4 l4 0 @RLOAD@
RL5 l5 0 @RLOAD@
RL6 l6 0 @RLOAD@
RL7 l7 0 @RLOAD@
RL8 l8 0 @RLOAD@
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
* the smallest of the eight final branch currents (a branch left off shows as lost)
let ifin = i(V1)[n]
let ik = i(V2)[n]
let ifin = ifin + (ik - ifin) * (ik lt ifin)
let ik = i(V3)[n]
let ifin = ifin + (ik - ifin) * (ik lt ifin)
let ik = i(V4)[n]
let ifin = ifin + (ik - ifin) * (ik lt ifin)
let ik = i(V5)[n]
let ifin = ifin + (ik - ifin) * (ik lt ifin)
let ik = i(V6)[n]
let ifin = ifin + (ik - ifin) * (ik lt ifin)
let ik = i(V7)[n]
let ifin = ifin + (ik - ifin) * (ik lt ifin)
let ik = i(V8)[n]
let ifin = ifin + (ik - ifin) * (ik lt ifin)
let va = vecmax(v(x1.a))
let vb = vecmax(v(x1.q2n))
let vce = va + (vb - va) * (vb gt va)
let lost = ifin lt 5e-6
* the bench's own operating-point check: KCL at the end of the run
* (at the last point only: at t = 0 every current is 0 with resistor loads)
let kcl = (-i(VDD)[n] - i(VSS)[n] - i(V1)[n] - i(V2)[n] - i(V3)[n] - i(V4)[n] - i(V5)[n] - i(V6)[n] - i(V7)[n] - i(V8)[n]) / (-i(VDD)[n])
let tend = time[n]
echo RESULT tend=$&tend kcl=$&kcl t_settle_us=$&ts t_after_ramp_us=$&ta ifin_min=$&ifin vce_max=$&vce lost=$&lost
* waveform for the datasheet figure (py/plots.py), after the RESULT line; changes no figure
wrdata startup_wave.txt i(V1) v(x1.a) v(x1.q2n) v(vdd)
.endc
.end
