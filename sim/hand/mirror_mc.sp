* HV PMOS 1:1 mirror at the hand-sized W/L, 10 uA, mismatch-only Monte Carlo (fixed seed).
.lib cornerMOShv.lib mos_tt_mismatch
Vdd vdd 0 3.3
Iref ref 0 @I@
XM1 ref ref vdd vdd sg13_hv_pmos w=@W@u l=@LM@u
XM2 out ref vdd vdd sg13_hv_pmos w=@W@u l=@LM@u
Vout out 0 1.65
.control
let nmc = @NMC@
let rel = unitvec(nmc)
setseed @SEED@
reset
let k = 0
while k < nmc
  op
  let rel[k] = i(Vout)/@I@ - 1
  let k = k + 1
  reset
end
let m = mean(rel)
let d = rel - m
let s = sqrt(mean(d*d)*nmc/(nmc-1))
echo RESULT sigma=$&s
echo RESULT mean=$&m
.endc
.end
