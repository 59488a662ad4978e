* pad33 bench 2b: supply ramp 0 to @VDD@ V in @TRAMP@ s through the bond wire and package of the
* overshoot bench (1 nH, 1 Ω each rail, 100 pF of die across the rails), the pad held at 0 V through 50 Ω. The RC
* trigger sees the ramp as an ESD edge and the clamp may conduct during it; it must let go.
*
* Figures: the clamp's peak drain current during the ramp (information), the time from the end
* of the ramp until its current falls below 1 µA for good (t_release), and its current at the end
* of the run (i_final, the spec row's figure when the supply has settled).
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerDIO.lib @DIO@
.include @DUT@
.option method=gear klu
.temp @TEMP@

Vsup sup 0 PWL(0 0 @TRAMP@ @VDD@)
Lvdd sup vddw 1n
Rvdd vddw vdd 1
Lvss 0 vssw 1n
Rvss vssw vss 1
* The rest of the chip on the same rails: 100 pF between them (a small mixed-signal die's rail
* capacitance; without it the 1 nH wires ring at the 200 ps edges, which no die sees).
Cchip vdd vss 100p
Rsrc 0 pad 50

XDUT pad core vdd vss pad33
XMPV out core vdd vdd sg13_hv_pmos w=4u l=0.5u
XMNV out core vss vss sg13_hv_nmos w=2u l=0.6u
Cout out vss 10f

.control
save v(vdd) v(xdut.ngate) v(xdut.trig)
@CLAMP_SAVE@
tran 1n @TSTOP@ 0 20n
@CLAMP_LET@
let iclamp = abs(iclamp)
meas tran i_peak max iclamp
meas tran i_final find iclamp at=@TEND@
meas tran t_off when iclamp=1e-6 fall=last
let t_release = t_off - @TRAMP@
echo RESULT i_peak=$&i_peak
echo RESULT i_final=$&i_final
echo RESULT t_release=$&t_release
* the bench's own check (py/pad33.py trusted): the transient reached its end (ngspice may abort
* one early). The cell's DC operating point at these supplies and corners is checked by the KCL of
* its four ports in the leak_cap bench; ammeters at the ports here made the extracted run ten times
* slower (the solver converges their branch currents to abstol at every step).
let done = time[length(time) - 1] / @TSTOP@
echo RESULT done=$&done
.endc
.end
