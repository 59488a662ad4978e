* ref8 bench (c): line. DC sensitivity over 3.0..3.6 V, a 3.0 -> 3.6 V step in 1 us with
* settling, and PSRR (branch current per volt of supply ripple) from DC to 100 MHz.
* Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VOUT@ @DYNAMIC@ (1: the step and the PSRR too; 0: the
* DC sweep alone, the line row's figure, as the full search runs it). Bench-only ideal sources: supply, outputs.
* RESULT: line_pct_per_v ((I(3.6) - I(3.0)) / I(3.3) / 0.6 V, %), line_max_slope_pct_per_v
* (largest local slope over the range), step_settle_us (from the start of the step until branch 1
* stays within 1 % of its final value), step_peak_pct (largest excursion, % of final),
* psrr_dc_pct_per_v, psrr_max_pct_per_v (largest |di/dVDD| / I over DC..100 MHz, %/V),
* psrr_dc_db, psrr_max_db (20 log10 of (|di/dVDD| / I in 1/V)), psrr_fmax_hz (where the max is).
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
.temp @TEMP@
VDD vdd 0 dc 3.3 ac 1 pwl(0 3.0 5u 3.0 6u 3.6)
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
dc VDD 3.0 3.6 0.01
let ib = i(V1)
meas dc ia find ib at=3.0
meas dc ic find ib at=3.3
meas dc ib6 find ib at=3.59
let ib36 = ib[length(ib)-1]
let line = (ib36 - ia) / ic / 0.6 * 100
let sl = abs(deriv(ib)) / ic * 100
* the bench's own operating-point check: KCL over the whole sweep
let kclv = abs((-i(VDD) - i(VSS) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)) / (-i(VDD)))
let kcl = vecmax(kclv)
let slmax = vecmax(sl)
echo RESULT kcl=$&kcl line_pct_per_v=$&line line_max_slope_pct_per_v=$&slmax
let dynamic = @DYNAMIC@
if dynamic > 0
op
let idc = i(V1)
set idcs = "$&idc"
ac dec 20 1 100meg
let pr = real(mag(i(V1)) / $idcs * 100)
let prdc = pr[0]
let prmax = vecmax(pr)
let prdb = 20*log10(prdc/100)
let prmaxdb = 20*log10(prmax/100)
meas ac fmax when pr=prmax
echo RESULT psrr_dc_pct_per_v=$&prdc psrr_max_pct_per_v=$&prmax psrr_dc_db=$&prdb psrr_max_db=$&prmaxdb
tran 2n 25u
let it = i(V1)
let fin = it[length(it)-1]
let dev = abs(it/fin - 1) * 100
meas tran tlast when dev=1 cross=LAST
meas tran pk max dev from=5u to=25u
let ts = (tlast - 5u) * 1e6
echo RESULT step_settle_us=$&ts step_peak_pct=$&pk
end
.endc
.end
