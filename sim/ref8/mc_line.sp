* ref8 bench (k): line sensitivity with mismatch. Fixed-seed Monte Carlo (setseed, then reset
* before the loop) with the kit's mismatch sections; per run the supply takes 3.0, 3.3 and 3.6 V
* and each branch's (I(3.6) - I(3.0)) / I(3.3) / 0.6 V is formed; the run's figure is its largest
* branch. Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VOUT@ @N@ @SEED@.
* Bench-only ideal sources: supply and outputs.
* RESULT per run r: line_r<r> (%/V, the largest of the eight branches), kcl_r<r> (relative KCL
* residual at 3.3 V).
.lib cornerMOShv.lib mos_@MOS@_mismatch
.lib cornerHBT.lib hbt_@HBT@_mismatch
.lib cornerRES.lib res_@RES@_mismatch
.include @DUT@
.temp @TEMP@
VDD vdd 0 3.3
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
setseed @SEED@
reset
set curplot = new
set scratch = $curplot
let nmc = @N@
let run = 0
dowhile run < nmc
  dc VDD 3.0 3.6 0.3
  let kcl = (-i(VDD)[1] - i(VSS)[1] - i(V1)[1] - i(V2)[1] - i(V3)[1] - i(V4)[1] - i(V5)[1] - i(V6)[1] - i(V7)[1] - i(V8)[1]) / (-i(VDD)[1])
  let l = abs(i(V1)[2] - i(V1)[0]) / i(V1)[1]
  let lk = abs(i(V2)[2] - i(V2)[0]) / i(V2)[1]
  let l = l + (lk - l) * (lk gt l)
  let lk = abs(i(V3)[2] - i(V3)[0]) / i(V3)[1]
  let l = l + (lk - l) * (lk gt l)
  let lk = abs(i(V4)[2] - i(V4)[0]) / i(V4)[1]
  let l = l + (lk - l) * (lk gt l)
  let lk = abs(i(V5)[2] - i(V5)[0]) / i(V5)[1]
  let l = l + (lk - l) * (lk gt l)
  let lk = abs(i(V6)[2] - i(V6)[0]) / i(V6)[1]
  let l = l + (lk - l) * (lk gt l)
  let lk = abs(i(V7)[2] - i(V7)[0]) / i(V7)[1]
  let l = l + (lk - l) * (lk gt l)
  let lk = abs(i(V8)[2] - i(V8)[0]) / i(V8)[1]
  let l = l + (lk - l) * (lk gt l)
  let lp = l / 0.6 * 100
  set lpv = "$&lp"
  set kclv = "$&kcl"
  set dt = $curplot
  setplot $scratch
  destroy $dt
  echo RESULT line_r$&run=$lpv kcl_r$&run=$kclv
  reset
  let run = run + 1
end
.endc
.end
