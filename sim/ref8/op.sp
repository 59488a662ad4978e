* ref8 bench (a): DC operating point at one model corner, looped over temperature and supply.
* Placeholders: @DUT@ (netlist with .subckt ref8), @MOS@ (tt ss ff sf fs), @HBT@ (typ bcs wcs),
* @RES@ (typ bcs wcs), @VOUT@ (branch output voltage held by the bench sources), @TEMPS@, @VDDS@.
* Bench-only ideal elements: the supply and the eight output sources.
* RESULT: i1..i8 branch currents (A, sourced by the block), iq (VDD current less the eight
* branches), kcl (supply current less ground and output currents, relative: the bench's own
* check of its operating point), vceq1, vceq2 (npn VCE = V(C) - V(E); E = VSS, C = B: both npns are diode-connected).
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
VDD vdd 0 @VDD@
.temp @TEMP@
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
let i1 = i(V1)
let i2 = i(V2)
let i3 = i(V3)
let i4 = i(V4)
let i5 = i(V5)
let i6 = i(V6)
let i7 = i(V7)
let i8 = i(V8)
let iq = -i(VDD) - i1 - i2 - i3 - i4 - i5 - i6 - i7 - i8
let kcl = (-i(VDD) - i(VSS) - i1 - i2 - i3 - i4 - i5 - i6 - i7 - i8) / (-i(VDD))
let vceq1 = v(x1.a)
let vceq2 = v(x1.q2n)
echo RESULT i1=$&i1 i2=$&i2 i3=$&i3 i4=$&i4 i5=$&i5 i6=$&i6 i7=$&i7 i8=$&i8
echo RESULT iq=$&iq kcl=$&kcl vceq1=$&vceq1 vceq2=$&vceq2
.endc
.end
