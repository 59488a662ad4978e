* ref8 bench (g): brown-out. From its operating point at @VDD@ the supply dips to @VDIP@ V
* (100 ns edges) for 20 us and returns; time from the supply's return until every branch is back
* within 1 % of its pre-dip value. Loads are resistors (@RLOAD@ ohm to VSS, the branch at @VOUT@ V
* nominal), not voltage sources, each read through a 0 V meter.
* Placeholders: @DUT@ @MOS@ @HBT@ @RES@ @TEMP@ @VDD@ @VDIP@ @VOUT@ @RLOAD@ @METHOD@ @TSTEP@.
* Bench-only ideal elements: the supply, the meters, the load resistors are plain R.
* RESULT: t_recover_us (from the end of the dip's rising edge; the whole window when a branch never
* comes back: the state was lost), ipre_min (smallest pre-dip branch current, A), lost (1 if a branch ended more than 1 %
* from its pre-dip value), kcl (relative KCL residual of the initial operating point), vce_max.
.lib cornerMOShv.lib mos_@MOS@
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.include @DUT@
.temp @TEMP@
.option method=@METHOD@
VDD vdd 0 dc @VDD@ pwl(0 @VDD@ 5u @VDD@ 5.1u @VDIP@ 25.1u @VDIP@ 25.2u @VDD@)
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
op
let iq0 = -i(VDD)
let kcl = (-i(VDD) - i(VSS) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)) / iq0
echo RESULT kcl=$&kcl
tran @TSTEP@ 85.2u
let n = length(time) - 1
let ipm = 1
let dmax = 0*time
let lost = 0
let k = 1
dowhile k <= 8
  if k = 1
    let ib = i(V1)
  end
  if k = 2
    let ib = i(V2)
  end
  if k = 3
    let ib = i(V3)
  end
  if k = 4
    let ib = i(V4)
  end
  if k = 5
    let ib = i(V5)
  end
  if k = 6
    let ib = i(V6)
  end
  if k = 7
    let ib = i(V7)
  end
  if k = 8
    let ib = i(V8)
  end
  let ip = ib[0]
  if ip < ipm
    let ipm = ip
  end
  let dk = abs(ib/ip - 1)*100
  let dmax = dmax + (dk - dmax) * (dk gt dmax)
  if abs(ib[n]/ip - 1) > 0.01
    let lost = 1
  end
  let k = k + 1
end
let tr = 0
let dm = vecmax(dmax)
if dm > 1
  meas tran tl when dmax=1 cross=LAST
  let tr = (tl - 25.2u)*1e6
end
if tr < 0
  let tr = 0
end
if lost > 0
  let tr = 60
end
let va = vecmax(v(x1.a))
let vb = vecmax(v(x1.q2n))
let vce = va + (vb - va) * (vb gt va)
let tend = time[n]
echo RESULT tend=$&tend t_recover_us=$&tr ipre_min=$&ipm lost=$&lost vce_max=$&vce
.endc
.end
