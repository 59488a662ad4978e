* Mirror ratio bench: the mirror's SPICE view with 10 uA per reference unit into its diode
* G, every output held at the gate voltage (so only the device ratio, not the output
* conductance, sets the current). Typical corner, 27 C. The placeholders are filled by
* tests/test_mos.py from the generated netlist.
.lib cornerMOShv.lib mos_tt
.include @DUT@
Vdd vdd 0 3.3
XDUT @PORTS@ @CELL@
@REF@
@OUTPUTS@
.control
op
@MEAS@
.endc
.end
