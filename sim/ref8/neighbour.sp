* ref8 bench (h): neighbour disturbance. IOUT1 is stepped from @VOUT@ V to a rail (@VSTEP@ V:
* VDD or VSS) in 10 ns, held 4 us and stepped back; the figure is the largest deviation of the
* other seven branches (held at @VOUT@ V) from their own operating-point value over the whole
* transient, the first 100 ns included. Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @VOUT@
* @VSTEP@ @METHOD@ @TSTEP@ (the largest time step). Bench-only ideal sources: supply and outputs.
* RESULT: other_dev_pct (% of each branch's own value, the largest of branches 2..8), self_dev_pct,
* kcl (relative KCL residual of the operating point the transient starts from).
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
.temp @TEMP@
.option method=@METHOD@
VDD vdd 0 @VDD@
VSS vss 0 0
X1 vdd vss o1 o2 o3 o4 o5 o6 o7 o8 ref8
V1 o1 0 dc @VOUT@ pwl(0 @VOUT@ 1u @VOUT@ 1.01u @VSTEP@ 5u @VSTEP@ 5.01u @VOUT@)
V2 o2 0 @VOUT@
V3 o3 0 @VOUT@
V4 o4 0 @VOUT@
V5 o5 0 @VOUT@
V6 o6 0 @VOUT@
V7 o7 0 @VOUT@
V8 o8 0 @VOUT@
.control
op
let kcl = (-i(VDD) - i(VSS) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)) / (-i(VDD))
echo RESULT kcl=$&kcl
tran @TSTEP@ 12u
let d = vecmax(abs(i(V2)/i(V2)[0] - 1))
let dk = vecmax(abs(i(V3)/i(V3)[0] - 1))
let d = d + (dk - d) * (dk gt d)
let dk = vecmax(abs(i(V4)/i(V4)[0] - 1))
let d = d + (dk - d) * (dk gt d)
let dk = vecmax(abs(i(V5)/i(V5)[0] - 1))
let d = d + (dk - d) * (dk gt d)
let dk = vecmax(abs(i(V6)/i(V6)[0] - 1))
let d = d + (dk - d) * (dk gt d)
let dk = vecmax(abs(i(V7)/i(V7)[0] - 1))
let d = d + (dk - d) * (dk gt d)
let dk = vecmax(abs(i(V8)/i(V8)[0] - 1))
let d = d + (dk - d) * (dk gt d)
let dpct = d*100
let ds = vecmax(abs(i(V1)/i(V1)[0] - 1))*100
let tend = time[length(time) - 1]
echo RESULT tend=$&tend other_dev_pct=$&dpct self_dev_pct=$&ds
.endc
.end
