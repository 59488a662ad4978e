* pad33 bench 4: the parasitic pnpn VDD-to-VSS latch-up path (reference paper Fig. 2) as a
* lumped circuit, its resistances and gains filled in from src/hand/latchup.rs (LatchupRow).
* Method and assumptions: sim/pad33/LATCHUP.md. Placeholders @KEY@ are filled by
* py/olguard_sim.render() from LatchupRow::spice_params() plus TEMP.
*
* Nodes: a = VDD side (p+ emitter of the p+ diode held at VDD, its NWell ties, the n+ diode's
* outer n+ ring); 0 = VSS side (n+ emitter of the n+ diode held at VSS, its p+ ties, the p+
* diode's outer p+ ring); nw = NWell under the p+ fingers (pnp base); subw = pwell at the NWell
* edge (where the pnp's collector current surfaces); subn = pwell under the n+ fingers (npn base).
*
* Bench-only elements: the BJT .models (no kit model exists for these parasitics), the
* behavioural current source of (1) and the forced supply and base of (2). None of them is part
* of the pad33 netlist.
*
* RESULT lines: v_hold (the figure of record: lowest supply, on a 0.1 V grid, at which a latched
* state exists; if none up to 13 V, the lowest voltage of the avalanche branch) with
* latch_free_13v = 1 in that case; latched_3v3 and i_trig_3v3 (latched state at 3.3 V, and the
* static injection that reaches it); snapback, v_trig, i_trig, v_hold_iv, i_hold_iv (the
* forced-current I-V). The spec row: v_hold > 3.3 V, i.e. latched_3v3 = 0.

.param rw=@RW@ rsub=@RSUB@ rlink=@RLINK@ router=@ROUTER@
.param bfp=@BF_PNP@ bfn=@BF_NPN@ esc=@ESC@ ap=@AREA_P@ an=@AREA_N@ ikfp=@IKF_P@
* Well/pwell sheet temperature coefficient, 1/K (assumption: diffused-well sheets rise with T).
.param tcw=3e-3
.options temp=@TEMP@ tnom=27

* Vertical pnp: the kit's measured pnpMPA (sg13g2_hbt_mod.lib), per µm² of emitter (area = all
* p+ fingers in µm²), with its bf and ikf replaced by the swept BF_PNP and IKF_P (kit: 1.10 and
* 0.3 mA/µm²) and its rb/rc dropped (Rw and the pwell network below are those paths, computed
* from the drawn geometry).
.model ppar pnp (level=1 tnom=27 is=1.660e-19 nf=1.015 ise=1e-22 ne=1 bf={bfp} ikf={ikfp} vaf=100
+ nr=1 br=1.5e-4 var=150 re=20 xtb=2.44 xti=2.54 eg=1.17)
* Lateral npn: n+ finger emitter (area = all n+ fingers in µm²; is = kit dantenna darea per µm²),
* pwell/substrate base, NWell collector. BF_NPN from taps::lateral_beta (1/W² law). No
* high-injection knee (ikf = infinite): pessimistic.
.model npar npn (level=1 tnom=27 is=2.315e-19 nf=1 bf={bfn} vaf=100 br=0.1 re=20 xtb=2.44
+ xti=3 eg=1.12)
* NWell/pwell junction avalanche (kit ddnwpsub edge with pwell abutting: bv = 13.54 V): the DC
* trigger of the path.
.model dbv d (is=1e-16 n=1 bv=13.54 ibv=1e-6 nbv=1 rs=1)

.subckt pnpn a nw subw subn
Qp   subw nw a  ppar area={ap}
Rw   nw a  {rw}  tc1={tcw}
Dbv  subw nw dbv
Rout subw 0 {router} tc1={tcw}
Rlnk subw subn {rlink} tc1={tcw}
Rsub subn 0 {rsub} tc1={tcw}
* The npn's collector current: the escaping fraction reaches the pnp's base (NWell), the rest
* is taken by the n+ diode's outer n+ ring straight to VDD (esc = 1 without that ring).
Qne  nw subn 0 npar area={an*esc}
Qno  a  subn 0 npar area={max(an*(1-esc), 1e-9)}
.ends

* (1) DC I-V of the VDD-VSS path forced by a current swept 1 uA .. 1 A on a log scale, as a
* curve tracer sees it. Trigger = the highest voltage before snapback; v_hold_iv = the lowest
* voltage after it (without snapback: the lowest of the avalanche branch). A current-forced
* sweep jumps over folds of the S-curve, so the holding figure of record is analysis (2).
* Above 1 A the model means nothing (metal and junctions fuse); JESD78 injects 100 mA.
X1 a1 nw1 sw1 sn1 pnpn
Vctl ctl 0 dc -6
Bia 0 a1 I=pow(10, v(ctl))

* (2) Holding voltage as the lowest supply at which the path sustains itself: VDD forced on the
* path, the pwell under the n+ fingers (the npn's base) forced by Vsub swept 0 .. 1.6 V, and the
* current Vsub must deliver read back. A state that needs no external current (Vsub's current
* crossing zero at Vsub > 0) is a latched state; its absence at every Vsub means the supply
* cannot hold the path on whatever triggered it. Unlike the forced-current curve, which jumps
* over folds of the S-curve, this finds every latched state at that supply. At VDD = 3.3 V the
* same sweep gives the static trigger: the largest current Vsub must push into the pwell before
* the path takes over (JESD78's injection test, static), i_trig_3v3.
X2 a2 nw2 sw2 sn2 pnpn
Vdd2 a2 0 dc 3.3
Vsub sn2 0 dc 0

.options gmin=1e-15 reltol=1e-4 abstol=1e-13 itl1=500 itl2=500
.control
set noaskquit

* ---- (1) forced-current I-V
dc Vctl -6 0 0.005
let va = v(a1)
let ia = 10^v(ctl)
let n = length(va)
* Trigger: the running maximum at the first point that falls 10 % below it (snapback).
let i = 0
let imax = 0
let vm = va[0]
let snap = 0
while i < n
  if va[i] > vm
    let vm = va[i]
    let imax = i
  end
  if va[i] < 0.9 * vm
    let snap = 1
    break
  end
  let i = i + 1
end
* Lowest voltage from the trigger on; without snapback, of the whole (avalanche) branch.
let vh = va[imax]
let ih = ia[imax]
let j = imax
if snap = 0
  let j = 0
end
while j < n
  if va[j] < vh
    let vh = va[j]
    let ih = ia[j]
  end
  let j = j + 1
end
let vt = va[imax]
let it = ia[imax]
echo RESULT snapback=$&snap
echo RESULT v_trig=$&vt
echo RESULT i_trig=$&it
echo RESULT v_hold_iv=$&vh
echo RESULT i_hold_iv=$&ih
wrdata latchup_iv.txt va
set vhiv = "$&vh"
set snapv = "$&snap"
destroy
alter vctl = -6


* The two analyses share one netlist; each leaves the other part at a benign value (1 uA into
* X1, Vsub = 0 on X2), so their operating points cannot interfere.
* ---- (2) lowest supply (0.6 .. 13 V, 0.1 V apart) with a latched state: Vsub at 0.4 .. 1.6 V
* delivering current instead of taking it (1 mV steps: near the holding point the window of
* such states is narrow).
* (Below 0.4 V the npn is off and the source takes Vsub/Rsub; leakage cannot flip the sign.)
set vhdc = 0
foreach vl 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3 4.4 4.5 4.6 4.7 4.8 4.9 5.0 5.1 5.2 5.3 5.4 5.5 5.6 5.7 5.8 5.9 6.0 6.1 6.2 6.3 6.4 6.5 6.6 6.7 6.8 6.9 7.0 7.1 7.2 7.3 7.4 7.5 7.6 7.7 7.8 7.9 8.0 8.1 8.2 8.3 8.4 8.5 8.6 8.7 8.8 8.9 9.0 9.1 9.2 9.3 9.4 9.5 9.6 9.7 9.8 9.9 10.0 10.1 10.2 10.3 10.4 10.5 10.6 10.7 10.8 10.9 11.0 11.1 11.2 11.3 11.4 11.5 11.6 11.7 11.8 11.9 12.0 12.1 12.2 12.3 12.4 12.5 12.6 12.7 12.8 12.9 13.0
  alter vdd2 = $vl
  dc vsub 0 1.6 0.001
  let isub = i(vsub)
  let iup = isub[400,1600]
  if vecmax(iup) > 0
    set vhdc = $vl
    break
  end
  destroy
end
* Every point of the forced-current curve is an operating point too, and the lowest point after
* snapback is the holding point of that branch: where the scan's 1 mV grid in Vsub misses a
* narrow window of states next to it, the I-V's figure counts. Without any latched state up to
* 13 V the lowest voltage the path sustains is the start of its avalanche branch, v_hold_iv.
let vdc = $vhdc
let viv = $vhiv
let snp = $snapv
let vrec = vdc
let free = 0
if snp > 0
  if vdc = 0
    let vrec = viv
  end
  if viv < vrec
    let vrec = viv
  end
end
if vrec = 0
  let vrec = viv
  let free = 1
end
if vrec > 13.05
  let free = 1
end
echo RESULT v_hold=$&vrec
echo RESULT v_hold_scan=$&vdc
echo RESULT latch_free_13v=$&free
let l33 = 0
if vrec <= 3.3
  let l33 = 1
end
set latched33 = "$&l33"

* ---- (2b) at VDD = 3.3 V: latched state or not, and the static trigger current.
alter vdd2 = 3.3
dc vsub 0 1.6 0.001
let isub = i(vsub)
let np = length(isub)
let k = 400
let kc = 0
while k < np
  if isub[k] > 0
    let kc = k
    break
  end
  let k = k + 1
end
let itr = 0
let latched = 0
if kc > 0
  let latched = 1
  let k = 0
  while k < kc
    if -isub[k] > itr
      let itr = -isub[k]
    end
    let k = k + 1
  end
end
if $latched33 = 1
  let latched = 1
end
* latched_3v3 = 1 with i_trig_3v3 = 0: the state at 3.3 V came from the I-V only (see above).
echo RESULT latched_3v3=$&latched
echo RESULT i_trig_3v3=$&itr
destroy

quit
.endc
.end
