* Verilog-A view bench (ref8): branch currents and quiescent current at each (temperature,
* supply) point (the BODY placeholder: one op per point, written by py/va_views.py), the
* eight outputs held at @VOUT@ V (bench-only ideal sources). Runs the transistor-level block (X) or the Verilog-A view (N, pre_osdi).
* Output: dc.txt (T, VDD, i1 .. i8 sourced by the block, iq = VDD current less the branches).
* No `.option klu`: with KLU, `set temp = 115` and `alter` before the `op`, the block at tt finds no
* operating point (singular at Q1's base, gmin and source stepping fail), alone or after other
* points; ngspice's own sparse solver converges there at once (and the block is small).
@LIBS@
Vdd vdd 0 3.3
@DUTLINE@
V1 o1 0 @VOUT@
V2 o2 0 @VOUT@
V3 o3 0 @VOUT@
V4 o4 0 @VOUT@
V5 o5 0 @VOUT@
V6 o6 0 @VOUT@
V7 o7 0 @VOUT@
V8 o8 0 @VOUT@
.control
@PRE@
@BODY@
echo RESULT done=1
.endc
.end
