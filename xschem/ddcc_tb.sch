v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* ddcc_tb.sch  DDCC testbench at the op bench conditions
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Netlist with --rcfile xschemrc. The kit's .spiceinit sets the path to its corner libraries.} 260 -200 0 0 0.25 0.25 {}
C {ddcc.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -60 0 0 {name=p1 lab=y1}
C {lab_pin.sym} -100 -20 0 0 {name=p2 lab=y2}
C {lab_pin.sym} -100 20 0 0 {name=p3 lab=y3}
C {lab_pin.sym} -100 70 0 0 {name=p4 lab=ibias}
C {lab_pin.sym} 100 -40 0 1 {name=p5 lab=x}
C {lab_pin.sym} 100 40 0 1 {name=p6 lab=z}
C {lab_pin.sym} 0 -120 1 0 {name=p7 lab=vdd}
C {gnd.sym} 0 120 0 0 {name=l1 lab=GND}
C {vsource.sym} -520 260 0 0 {name=vsup value=1.2 savecurrent=false}
C {lab_pin.sym} -520 230 0 0 {name=p8 lab=vdd}
C {gnd.sym} -520 290 0 0 {name=l2 lab=GND}
C {isource.sym} -400 260 0 0 {name=ibias value=1u}
C {lab_pin.sym} -400 230 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} -400 290 0 0 {name=p10 lab=ibias}
C {vsource.sym} -280 260 0 0 {name=vy1 value=0.6 savecurrent=false}
C {lab_pin.sym} -280 230 0 0 {name=p11 lab=y1}
C {gnd.sym} -280 290 0 0 {name=l3 lab=GND}
C {vsource.sym} -160 260 0 0 {name=vy2 value=0.6 savecurrent=false}
C {lab_pin.sym} -160 230 0 0 {name=p12 lab=y2}
C {gnd.sym} -160 290 0 0 {name=l4 lab=GND}
C {vsource.sym} -40 260 0 0 {name=vy3 value=0.6 savecurrent=false}
C {lab_pin.sym} -40 230 0 0 {name=p13 lab=y3}
C {gnd.sym} -40 290 0 0 {name=l5 lab=GND}
C {vsource.sym} 80 260 0 0 {name=vz value=0.6 savecurrent=false}
C {lab_pin.sym} 80 230 0 0 {name=p14 lab=z}
C {gnd.sym} 80 290 0 0 {name=l6 lab=GND}
C {capa.sym} 200 260 0 0 {name=cx m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 230 0 0 {name=p15 lab=x}
C {gnd.sym} 200 290 0 0 {name=l7 lab=GND}
C {code_shown.sym} 260 -130 0 0 {name=MODELS only_toplevel=true
format="tcleval(@value
)"
value=".lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include [file normalize [xschem get current_dirname]/../cells/ddcc.spice]"}
C {code_shown.sym} 260 0 0 0 {name=NGSPICE only_toplevel=true
value=".control
op
let idd_ua = -1e6 * i(vsup)
print idd_ua
.endc"}
