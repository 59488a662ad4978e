* ref8 bench (f): fixed-seed Monte Carlo with the kit's mismatch sections (mos, hbt, res), @N@
* runs, seed @SEED@ (setseed, then reset before the loop: the first draw happens at parse time).
* Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @VOUT@ @N@ @SEED@.
* Bench-only ideal sources: supply and outputs.
* RESULT per run r: i<b>_r<r> (branch currents, A). py/ref8.py forms the statistics.
.lib cornerMOShv.lib mos_@MOS@_mismatch
.lib cornerHBT.lib hbt_@HBT@_mismatch
.lib cornerRES.lib res_@RES@_mismatch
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
setseed @SEED@
reset
let nmc = @N@
let run = 0
set curplot = new
set scratch = $curplot
let b1 = unitvec(nmc)
let b2 = unitvec(nmc)
let b3 = unitvec(nmc)
let b4 = unitvec(nmc)
let b5 = unitvec(nmc)
let b6 = unitvec(nmc)
let b7 = unitvec(nmc)
let b8 = unitvec(nmc)
dowhile run < nmc
  op
  set dt = $curplot
  setplot $scratch
  let b1[run] = {$dt}.i(V1)
  let b2[run] = {$dt}.i(V2)
  let b3[run] = {$dt}.i(V3)
  let b4[run] = {$dt}.i(V4)
  let b5[run] = {$dt}.i(V5)
  let b6[run] = {$dt}.i(V6)
  let b7[run] = {$dt}.i(V7)
  let b8[run] = {$dt}.i(V8)
  let c1 = {$dt}.i(V1)
  let c2 = {$dt}.i(V2)
  let c3 = {$dt}.i(V3)
  let c4 = {$dt}.i(V4)
  let c5 = {$dt}.i(V5)
  let c6 = {$dt}.i(V6)
  let c7 = {$dt}.i(V7)
  let c8 = {$dt}.i(V8)
  let kcl = ({$dt}.i(VDD) + {$dt}.i(VSS) + c1 + c2 + c3 + c4 + c5 + c6 + c7 + c8) / {$dt}.i(VDD)
  echo RESULT i1_r$&run=$&c1 i2_r$&run=$&c2 i3_r$&run=$&c3 i4_r$&run=$&c4 i5_r$&run=$&c5 i6_r$&run=$&c6 i7_r$&run=$&c7 i8_r$&run=$&c8 kcl_r$&run=$&kcl
  setplot $dt
  reset
  let run = run + 1
end
.endc
.end
