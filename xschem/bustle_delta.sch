v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=vinp}
C {ipin.sym} -400 20 0 0 {name=p4 lab=vinn}
C {ipin.sym} -400 60 0 0 {name=p5 lab=vthp}
C {ipin.sym} -400 100 0 0 {name=p6 lab=vthn}
C {ipin.sym} -400 140 0 0 {name=p7 lab=en}
C {ipin.sym} -400 180 0 0 {name=p8 lab=short}
C {opin.sym} -300 -100 0 0 {name=p9 lab=inc}
C {opin.sym} -300 -60 0 0 {name=p10 lab=dec}
C {bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=en}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=ib_inc}
C {lab_pin.sym} 100 20 0 1 {name=l5 lab=ib_dec}
C {lab_pin.sym} 100 40 0 1 {name=l6 lab=ib_cmfb}
C {lab_pin.sym} 100 60 0 1 {name=l7 lab=ib_dac}
C {lab_pin.sym} 100 80 0 1 {name=l65 lab=vdd_inc}
C {lab_pin.sym} 100 100 0 1 {name=l66 lab=vdd_dec}
C {frontend.sym} 0 300 0 0 {name=xfrontend}
C {lab_pin.sym} -100 300 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -100 320 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -100 340 0 0 {name=l10 lab=vinp}
C {lab_pin.sym} -100 360 0 0 {name=l11 lab=vinn}
C {lab_pin.sym} -100 380 0 0 {name=l12 lab=vthp}
C {lab_pin.sym} -100 400 0 0 {name=l13 lab=vthn}
C {lab_pin.sym} -100 420 0 0 {name=l14 lab=short}
C {lab_pin.sym} -100 440 0 0 {name=l15 lab=ib_cmfb}
C {lab_pin.sym} 100 300 0 1 {name=l16 lab=errp}
C {lab_pin.sym} 100 320 0 1 {name=l17 lab=errn}
C {lab_pin.sym} 100 340 0 1 {name=l18 lab=pg}
C {comparator.sym} 500 0 0 0 {name=xinc}
C {lab_pin.sym} 400 0 0 0 {name=l19 lab=vdd_inc}
C {lab_pin.sym} 400 20 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 400 40 0 0 {name=l21 lab=errp}
C {lab_pin.sym} 400 60 0 0 {name=l22 lab=errn}
C {lab_pin.sym} 400 80 0 0 {name=l23 lab=vthp}
C {lab_pin.sym} 400 100 0 0 {name=l24 lab=vthn}
C {lab_pin.sym} 400 120 0 0 {name=l25 lab=ib_inc}
C {lab_pin.sym} 600 0 0 1 {name=l26 lab=set}
C {comparator.sym} 500 250 0 0 {name=xdec}
C {lab_pin.sym} 400 250 0 0 {name=l27 lab=vdd_dec}
C {lab_pin.sym} 400 270 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 400 290 0 0 {name=l29 lab=errn}
C {lab_pin.sym} 400 310 0 0 {name=l30 lab=errp}
C {lab_pin.sym} 400 330 0 0 {name=l31 lab=vthp}
C {lab_pin.sym} 400 350 0 0 {name=l32 lab=vthn}
C {lab_pin.sym} 400 370 0 0 {name=l33 lab=ib_dec}
C {lab_pin.sym} 600 250 0 1 {name=l34 lab=rst}
C {commutator.sym} 1000 0 0 0 {name=xcommutator}
C {lab_pin.sym} 900 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 900 20 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 900 40 0 0 {name=l37 lab=set}
C {lab_pin.sym} 900 60 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 900 80 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 900 100 0 0 {name=l40 lab=ib_dac}
C {lab_pin.sym} 1100 0 0 1 {name=l41 lab=errp}
C {lab_pin.sym} 1100 20 0 1 {name=l42 lab=errn}
C {lab_pin.sym} 1100 40 0 1 {name=l43 lab=q}
C {lab_pin.sym} 1100 60 0 1 {name=l44 lab=qb}
C {pulsegen.sym} 1000 300 0 0 {name=xpulsegen}
C {lab_pin.sym} 900 300 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 900 320 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 900 340 0 0 {name=l47 lab=en}
C {lab_pin.sym} 900 360 0 0 {name=l48 lab=q}
C {lab_pin.sym} 1100 300 0 1 {name=l49 lab=inc}
C {lab_pin.sym} 1100 320 0 1 {name=l50 lab=dec}
T {WIRE LOAD ESTIMATES} 1380 -120 0 0 0.3 0.3 {}
C {capa.sym} 1400 0 0 0 {name=cerrp value=60f}
C {lab_pin.sym} 1400 -30 0 0 {name=l51 lab=errp}
C {lab_pin.sym} 1400 30 0 0 {name=l52 lab=vss}
C {capa.sym} 1500 0 0 0 {name=cerrn value=60f}
C {lab_pin.sym} 1500 -30 0 0 {name=l53 lab=errn}
C {lab_pin.sym} 1500 30 0 0 {name=l54 lab=vss}
C {capa.sym} 1600 0 0 0 {name=cpg value=10f}
C {lab_pin.sym} 1600 -30 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 1600 30 0 0 {name=l56 lab=vss}
C {capa.sym} 1700 0 0 0 {name=cset value=5f}
C {lab_pin.sym} 1700 -30 0 0 {name=l57 lab=set}
C {lab_pin.sym} 1700 30 0 0 {name=l58 lab=vss}
C {capa.sym} 1800 0 0 0 {name=crst value=5f}
C {lab_pin.sym} 1800 -30 0 0 {name=l59 lab=rst}
C {lab_pin.sym} 1800 30 0 0 {name=l60 lab=vss}
C {capa.sym} 1900 0 0 0 {name=cq value=5f}
C {lab_pin.sym} 1900 -30 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1900 30 0 0 {name=l62 lab=vss}
C {capa.sym} 2000 0 0 0 {name=cqb value=5f}
C {lab_pin.sym} 2000 -30 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 2000 30 0 0 {name=l64 lab=vss}
