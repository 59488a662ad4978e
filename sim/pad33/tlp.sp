* pad33 bench 5: a 100 ns square current pulse (TLP-style) into PAD in one of the four modes of
* the reference paper (PS/NS: positive/negative pulse to VSS with VDD floating; PD/ND: to VDD
* with VSS floating).
*
* Source (bench only): an ideal current pulse of @IPK@ A (the top of the JS-001 2 kV window,
* tech::pulse::JS001_2KV_IPK_MAX), @EDGE@ s rise and fall, @WIDTH@ s flat top, from the grounded
* rail into PAD through a 1 mOhm probe: the current a transmission-line pulser forces through the
* cell, whatever voltage the cell needs. Ct 10 pF at the pin as on the HBM bench. The floating
* rail is tied to the source's ground through 1 GOhm only (no decoupling on it).
*
* Victim at CORE and figures as on the HBM bench (sim/pad33/hbm.sp): the worst |VGS| (= |VGB|)
* of the victim inverter, the peak pad voltage across the primary diode that should not conduct,
* and the ESD devices' peak current densities (py/pad33.py esd_probe).
*
* Models: MOS @MOS@, rppd @RES@, diodes @DIO@.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerDIO.lib @DIO@
.include @DUT@
.option method=gear klu
.temp @TEMP@

Itlp 0 zap PULSE(0 @IPK_SIGNED@ 1n @EDGE@ @EDGE@ @WIDTH@ 1)
Ct zap 0 10p
Rprobe zap pad 1m

* Ammeters at the cell's four ports: the bench checks its own operating point (the currents into
* the cell add up; py/pad33.py run_many) before it reports a figure.
VAPAD pad dut_pad 0
VACORE core dut_core 0
VAVDD vdd dut_vdd 0
VAVSS vss dut_vss 0
XDUT dut_pad dut_core dut_vdd dut_vss pad33
* Victim inverter
XMPV out core vdd vdd sg13_hv_pmos w=4u l=0.5u
XMNV out core vss vss sg13_hv_nmos w=2u l=0.6u
Cout out vss 10f

* Grounded rail and floating rail
Vgnd @GND@ 0 0
Rfloat @FLOAT@ 0 1G

.control
save all
@ESD_SAVE@
tran 0.05n @TSTOP@ uic
let ipad = i(Vgnd)
let iabs = abs(ipad)
let vgsp = abs(v(core) - v(vdd))
let vgsn = abs(v(core) - v(vss))
let vrail = abs(v(vdd) - v(vss))
let vpadabs = abs(v(pad) - v(@GND@))
meas tran ipk max iabs
meas tran vgsp_pk max vgsp
meas tran vgsn_pk max vgsn
meas tran vrail_pk max vrail
meas tran vpad_pk max vpadabs
let vgate = (vgsp + vgsn + abs(vgsp - vgsn)) / 2
meas tran vgate_pk max vgate
echo RESULT ipk=$&ipk
echo RESULT vgs_p=$&vgsp_pk
echo RESULT vgs_n=$&vgsn_pk
echo RESULT v_gate=$&vgate_pk
echo RESULT v_rail=$&vrail_pk
echo RESULT v_pad=$&vpad_pk
@ESD_MEAS@
* operating-point check: KCL over the cell's ports (largest residual over the run, relative to
* the largest port current) and the transient's end reached (ngspice may abort one early)
let kcl_sum = abs(i(VAPAD) + i(VACORE) + i(VAVDD) + i(VAVSS))
let kcl_ref = abs(i(VAPAD)) + abs(i(VACORE)) + abs(i(VAVDD)) + abs(i(VAVSS))
let kcl = vecmax(kcl_sum) / vecmax(kcl_ref)
let done = time[length(time) - 1] / @TSTOP@
echo RESULT kcl=$&kcl done=$&done
.endc
.end
