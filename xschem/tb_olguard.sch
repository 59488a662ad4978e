v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 680 -70 720 -70 {lab=o1}
N 680 -50 720 -50 {lab=o2}
N 680 -30 720 -30 {lab=o3}
N 680 -10 720 -10 {lab=o4}
N 680 10 720 10 {lab=o5}
N 680 30 720 30 {lab=o6}
N 680 50 720 50 {lab=o7}
N 680 70 720 70 {lab=o8}
T {olguard test bench: pad33 + ref8 symbols. The symbols include their SPICE views from $OLGUARD_VIEWS (spice_sym_def).} -420 -300 0 0 0.3 0.3 {}
C {vsource.sym} -400 0 0 0 {name=VDD value="3.3" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -280 100 0 0 {name=VPAD value="dc 1.0" savecurrent=false}
C {lab_pin.sym} -280 70 0 0 {name=p4 sig_type=std_logic lab=pad}
C {gnd.sym} -280 130 0 0 {name=l5 lab=GND}
C {res.sym} 280 40 0 0 {name=RLOAD value=1Meg footprint=1206 device=resistor m=1}
C {lab_pin.sym} 280 10 0 0 {name=p7 sig_type=std_logic lab=core}
C {gnd.sym} 280 70 0 0 {name=l8 lab=GND}
C {pad33.sym} 0 0 0 0 {name=xpad}
C {lab_pin.sym} -140 0 0 0 {name=p10 sig_type=std_logic lab=pad}
C {lab_pin.sym} 140 0 0 1 {name=p11 sig_type=std_logic lab=core}
C {lab_pin.sym} 0 -100 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 100 0 0 {name=l13 lab=GND}
C {ref8.sym} 600 0 0 0 {name=xref}
C {lab_pin.sym} 600 -120 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {gnd.sym} 600 120 0 0 {name=l16 lab=GND}
C {lab_pin.sym} 720 -70 0 1 {name=p17 sig_type=std_logic lab=o1}
C {vsource.sym} 860 300 0 0 {name=VO1 value="1.2" savecurrent=false}
C {lab_pin.sym} 860 270 0 0 {name=p19 sig_type=std_logic lab=o1}
C {gnd.sym} 860 330 0 0 {name=l20 lab=GND}
C {lab_pin.sym} 720 -50 0 1 {name=p21 sig_type=std_logic lab=o2}
C {vsource.sym} 930 300 0 0 {name=VO2 value="1.2" savecurrent=false}
C {lab_pin.sym} 930 270 0 0 {name=p23 sig_type=std_logic lab=o2}
C {gnd.sym} 930 330 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 720 -30 0 1 {name=p25 sig_type=std_logic lab=o3}
C {vsource.sym} 1000 300 0 0 {name=VO3 value="1.2" savecurrent=false}
C {lab_pin.sym} 1000 270 0 0 {name=p27 sig_type=std_logic lab=o3}
C {gnd.sym} 1000 330 0 0 {name=l28 lab=GND}
C {lab_pin.sym} 720 -10 0 1 {name=p29 sig_type=std_logic lab=o4}
C {vsource.sym} 1070 300 0 0 {name=VO4 value="1.2" savecurrent=false}
C {lab_pin.sym} 1070 270 0 0 {name=p31 sig_type=std_logic lab=o4}
C {gnd.sym} 1070 330 0 0 {name=l32 lab=GND}
C {lab_pin.sym} 720 10 0 1 {name=p33 sig_type=std_logic lab=o5}
C {vsource.sym} 1140 300 0 0 {name=VO5 value="1.2" savecurrent=false}
C {lab_pin.sym} 1140 270 0 0 {name=p35 sig_type=std_logic lab=o5}
C {gnd.sym} 1140 330 0 0 {name=l36 lab=GND}
C {lab_pin.sym} 720 30 0 1 {name=p37 sig_type=std_logic lab=o6}
C {vsource.sym} 1210 300 0 0 {name=VO6 value="1.2" savecurrent=false}
C {lab_pin.sym} 1210 270 0 0 {name=p39 sig_type=std_logic lab=o6}
C {gnd.sym} 1210 330 0 0 {name=l40 lab=GND}
C {lab_pin.sym} 720 50 0 1 {name=p41 sig_type=std_logic lab=o7}
C {vsource.sym} 1280 300 0 0 {name=VO7 value="1.2" savecurrent=false}
C {lab_pin.sym} 1280 270 0 0 {name=p43 sig_type=std_logic lab=o7}
C {gnd.sym} 1280 330 0 0 {name=l44 lab=GND}
C {lab_pin.sym} 720 70 0 1 {name=p45 sig_type=std_logic lab=o8}
C {vsource.sym} 1350 300 0 0 {name=VO8 value="1.2" savecurrent=false}
C {lab_pin.sym} 1350 270 0 0 {name=p47 sig_type=std_logic lab=o8}
C {gnd.sym} 1350 330 0 0 {name=l48 lab=GND}
C {code_shown.sym} -420 260 0 0 {name=OLGUARD only_toplevel=true
value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.lib cornerHBT.lib hbt_typ
.temp 27
.control
op
let vc = v(core)
let vp = v(pad)
echo RESULT vpad_op=$&vp vcore_op=$&vc
let i1 = i(VO1)*1e6
let i2 = i(VO2)*1e6
let i3 = i(VO3)*1e6
let i4 = i(VO4)*1e6
let i5 = i(VO5)*1e6
let i6 = i(VO6)*1e6
let i7 = i(VO7)*1e6
let i8 = i(VO8)*1e6
echo RESULT iout1_ua=$&i1 iout2_ua=$&i2 iout3_ua=$&i3 iout4_ua=$&i4
echo RESULT iout5_ua=$&i5 iout6_ua=$&i6 iout7_ua=$&i7 iout8_ua=$&i8
dc VPAD 0 3.3 0.05
let dv = vecmax(abs(v(core) - v(pad)))*1e3
echo RESULT core_pad_maxdiff_mv=$&dv
.endc
"}
