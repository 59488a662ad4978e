* Branch mismatch of a mirror tree: the mirror's SPICE view with the kit's mismatch models,
* 10 uA into the reference, every output held at the gate voltage, a fixed-seed Monte Carlo.
* The placeholders are filled by tests/test_mos.py.
.lib cornerMOShv.lib mos_tt_mismatch
.include @DUT@
Vdd vdd 0 3.3
XDUT @PORTS@ @CELL@
@REF@
@OUTPUTS@
.control
setseed @SEED@
reset
let n = 0
while n < @NMC@
  op
@MEAS@
  let n = n + 1
  reset
end
.endc
.end
