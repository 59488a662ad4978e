* pad33 bench 2: overshoot train. The pad is driven beyond both rails through a source
* impedance while the chip is powered; the diodes clamp it, and the rail clamp must stay off.
*
* Bench elements (none of them in the cell): the supply @VDD@ V and VSS reach the cell through a
* bond wire and package each (1 nH, 1 Ω), and the rest of the die is 100 pF across the rails (no
* decoupling capacitor: every diode current the overshoot pushes into VDD moves the rail the
* trigger watches). The pad source
* idles at VDD/2 and, through 50 Ω (a terminated line), swings to VDD + @OV@ V for @WIDTH@, back,
* and then to -@OV@ V for @WIDTH@: 200 ps edges. The victim inverter of bench 1 sits at CORE.
*
* Figure: the rail clamp's drain current (PSP ids summed over its instances: one in the SPICE view,
* a finger each in an extraction; py/pad33.py clamp_probe), the largest over the
* train, after the first 1 µs (power-up of the trigger at t = 0 is the ramp bench's business).
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerDIO.lib @DIO@
.include @DUT@
.option method=gear klu
.temp @TEMP@
.param vdd=@VDD@ ov=@OV@

Vsup sup 0 {vdd}
Lvdd sup vddw 1n
Rvdd vddw vdd 1
Lvss 0 vssw 1n
Rvss vssw vss 1
* The rest of the chip on the same rails: 100 pF between them (a small mixed-signal die's rail
* capacitance; without it the 1 nH wires ring at the 200 ps edges, which no die sees).
Cchip vdd vss 100p
Vpad src 0 PULSE({vdd/2} {vdd+ov} @T0@ 200p 200p @WIDTH@ 1)
Vneg srcn 0 PULSE(0 {-(vdd/2+ov)} @T1@ 200p 200p @WIDTH@ 1)
Rsrc srcs pad 50
Esum srcs 0 vol='v(src)+v(srcn)'

XDUT pad core vdd vss pad33
XMPV out core vdd vdd sg13_hv_pmos w=4u l=0.5u
XMNV out core vss vss sg13_hv_nmos w=2u l=0.6u
Cout out vss 10f

.control
save v(pad) v(core) v(vdd) v(vss) v(xdut.ngate)
@CLAMP_SAVE@
tran 1n @TSTOP@ 0 @TMAX@
@CLAMP_LET@
let iclamp = abs(iclamp)
meas tran i_clamp_max max iclamp from=1u
meas tran v_ngate_max max v(xdut.ngate) from=1u
meas tran v_pad_max max v(pad)
meas tran v_pad_min min v(pad)
let vr = v(vdd) - v(vss)
meas tran v_rail_max max vr from=1u
echo RESULT i_clamp=$&i_clamp_max
echo RESULT v_ngate=$&v_ngate_max
echo RESULT v_pad_max=$&v_pad_max
echo RESULT v_pad_min=$&v_pad_min
echo RESULT v_rail_max=$&v_rail_max
* the bench's own check (py/pad33.py trusted): the transient reached its end (ngspice may abort
* one early). The cell's DC operating point at these supplies and corners is checked by the KCL of
* its four ports in the leak_cap bench; ammeters at the ports here made the extracted run ten times
* slower (the solver converges their branch currents to abstol at every step).
let done = time[length(time) - 1] / @TSTOP@
echo RESULT done=$&done
.endc
.end
