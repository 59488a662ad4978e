* Forward drop of the kit's forward ESD cards scaled to a junction area, at a forced current.
.lib cornerDIO.lib dio_tt
Ip 0 a dc @I1@
D1 a 0 diodevdd_mod area=@A1@
Is 0 b dc @I2@
D2 b 0 diodevdd_mod area=@A2@
.control
op
let v1 = v(a)
let v2 = v(b)
echo RESULT vf_primary=$&v1
echo RESULT vf_secondary=$&v2
.endc
.end
