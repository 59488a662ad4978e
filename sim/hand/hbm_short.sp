* HBM tester (JS-001 network with series L) discharged into a 1 mOhm short: peak current and time.
Chbm hv 0 @C@ ic=@V@
Rhbm hv n1 @R@
Lhbm n1 pad @L@ ic=0
Rshort pad 0 1m
.control
tran 0.05n 300n uic
meas tran ipk max i(Lhbm)
meas tran tpk max_at i(Lhbm)
echo RESULT i_peak=$&ipk
echo RESULT t_peak=$&tpk
.endc
.end
