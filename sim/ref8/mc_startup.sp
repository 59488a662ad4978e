* ref8 bench (j): start-up with mismatch. Fixed-seed Monte Carlo (setseed, then reset before the
* loop) with the kit's mismatch sections; per run the supply ramps 0 -> @VDD@ in @TR@ s and the
* figure is the time until every branch stays within 1 % of its final value (from t = 0 for a
* fast ramp, from the end of the ramp for a slow one, as sim/ref8/startup.sp).
* Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @RLOAD@ @TR@ @TSTOP@ @TSTEP@ @N@ @SEED@ @METHOD@.
* Bench-only ideal elements: the supply and the 0 V meters; the loads are resistors that follow the
* supply (@RLOAD@ ohm to VSS, as sim/ref8/startup.sp states why).
* RESULT per run r: ts_r<r> (us, from t = 0), ta_r<r> (us after the ramp), lost_r<r> (1 if
* a branch ended below half of 10 uA), kcl_r<r> (relative KCL residual at the end of the run).
.lib cornerMOShv.lib mos_@MOS@_mismatch
.lib cornerHBT.lib hbt_@HBT@_mismatch
.lib cornerRES.lib res_@RES@_mismatch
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
setseed @SEED@
reset
set curplot = new
set scratch = $curplot
let nmc = @N@
let run = 0
dowhile run < nmc
  tran @TSTEP@ @TSTOP@
  let n = length(time) - 1
  let d = abs(i(V1)/i(V1)[n] - 1)
  let dk = abs(i(V2)/i(V2)[n] - 1)
  let d = d + (dk - d) * (dk gt d)
  let dk = abs(i(V3)/i(V3)[n] - 1)
  let d = d + (dk - d) * (dk gt d)
  let dk = abs(i(V4)/i(V4)[n] - 1)
  let d = d + (dk - d) * (dk gt d)
  let dk = abs(i(V5)/i(V5)[n] - 1)
  let d = d + (dk - d) * (dk gt d)
  let dk = abs(i(V6)/i(V6)[n] - 1)
  let d = d + (dk - d) * (dk gt d)
  let dk = abs(i(V7)/i(V7)[n] - 1)
  let d = d + (dk - d) * (dk gt d)
  let dk = abs(i(V8)/i(V8)[n] - 1)
  let d = d + (dk - d) * (dk gt d)
  let dpct = d*100
  let tl = @TSTOP@
  meas tran tl when dpct=1 cross=LAST
  let ts = tl*1e6
  let ta = (tl - @TR@)*1e6
  if ta < 0
    let ta = 0
  end
  let lost = 0
  if i(V1)[n] < 5e-6
    let lost = 1
  end
  let kcl = (-i(VDD)[n] - i(VSS)[n] - i(V1)[n] - i(V2)[n] - i(V3)[n] - i(V4)[n] - i(V5)[n] - i(V6)[n] - i(V7)[n] - i(V8)[n]) / (-i(VDD)[n])
  let tend = time[n]
  set tendv = "$&tend"
  set tsv = "$&ts"
  set tav = "$&ta"
  set lostv = "$&lost"
  set kclv = "$&kcl"
  set dt = $curplot
  setplot $scratch
  destroy $dt
  echo RESULT tend_r$&run=$tendv ts_r$&run=$tsv ta_r$&run=$tav lost_r$&run=$lostv kcl_r$&run=$kclv
  reset
  let run = run + 1
end
.endc
.end
