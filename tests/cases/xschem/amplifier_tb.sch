v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* amplifier_tb.sch
* Open-loop gain testbench of the amplifier symbol
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Open-loop gain of the amplifier at mid-output, tt, 27 C, 1.2 V} -640 -560 0 0 0.6 0.6 {}
T {Trim ties set code 24 (trim[3] and trim[4] high), the trimmed code of benches/trim.py
at tt, 27 C and 1.2 V on build/netlist/amplifier.spice. The amplifier subcircuit is
xschem's netlist of xschem/amplifier.sch, found beside amplifier.sym.} 160 -330 0 0 0.3 0.3 {}
T {The servo holds the output difference at zero through a 1e9 ohm, 1e3 F low-pass
(corner 1.6e-13 Hz). With the amplifier's gain of about 4200 its loop crosses unity
below 1 uHz, so the 1 Hz AC run sees the open-loop gain.} -640 200 0 0 0.3 0.3 {}
T {Solver options are those of the trim bench (haavo/measure.py).} -640 300 0 0 0.3 0.3 {}

T {supply and references} -640 -500 0 0 0.4 0.4 {}
C {vsource.sym} -600 -400 0 0 {name=Vsupply value=1.2 savecurrent=false}
N -600 -430 -600 -460 {lab=vdd}
C {lab_pin.sym} -600 -460 0 1 {name=l1 lab=vdd}
N -600 -370 -600 -340 {lab=GND}
C {gnd.sym} -600 -340 0 0 {name=l2 lab=GND}
C {vsource.sym} -480 -400 0 0 {name=Vvocm value=0.6 savecurrent=false}
N -480 -430 -480 -460 {lab=vocm}
C {lab_pin.sym} -480 -460 0 1 {name=l3 lab=vocm}
N -480 -370 -480 -340 {lab=GND}
C {gnd.sym} -480 -340 0 0 {name=l4 lab=GND}
C {vsource.sym} -360 -400 0 0 {name=Vcm value=0.35 savecurrent=false}
N -360 -430 -360 -460 {lab=cm}
C {lab_pin.sym} -360 -460 0 1 {name=l5 lab=cm}
N -360 -370 -360 -340 {lab=GND}
C {gnd.sym} -360 -340 0 0 {name=l6 lab=GND}
C {isource.sym} -240 -400 2 0 {name=Iref value=1u}
N -240 -430 -240 -460 {lab=ibias}
C {lab_pin.sym} -240 -460 0 1 {name=l7 lab=ibias}
N -240 -370 -240 -340 {lab=GND}
C {gnd.sym} -240 -340 0 0 {name=l8 lab=GND}

T {differential input} -640 -250 0 0 0.4 0.4 {}
C {vsource.sym} -600 -150 0 0 {name=Vinp value="dc 0 ac 0.5" savecurrent=false}
N -600 -180 -600 -210 {lab=ap}
C {lab_pin.sym} -600 -210 0 1 {name=l9 lab=ap}
N -600 -120 -600 -90 {lab=cm}
C {lab_pin.sym} -600 -90 0 1 {name=l10 lab=cm}
C {vsource.sym} -480 -150 0 0 {name=Vinn value="dc 0 ac 0.5 180" savecurrent=false}
N -480 -180 -480 -210 {lab=an}
C {lab_pin.sym} -480 -210 0 1 {name=l11 lab=an}
N -480 -120 -480 -90 {lab=cm}
C {lab_pin.sym} -480 -90 0 1 {name=l12 lab=cm}
C {vcvs.sym} -300 -150 0 0 {name=Einp value=-0.5}
N -300 -180 -300 -210 {lab=inp}
C {lab_pin.sym} -300 -210 0 1 {name=l13 lab=inp}
N -300 -120 -300 -90 {lab=ap}
C {lab_pin.sym} -300 -90 0 1 {name=l14 lab=ap}
N -340 -170 -370 -170 {lab=fb}
C {lab_pin.sym} -370 -170 0 0 {name=l15 lab=fb}
N -340 -130 -370 -130 {lab=GND}
C {lab_pin.sym} -370 -130 0 0 {name=l16 lab=GND}
C {vcvs.sym} -120 -150 0 0 {name=Einn value=0.5}
N -120 -180 -120 -210 {lab=inn}
C {lab_pin.sym} -120 -210 0 1 {name=l17 lab=inn}
N -120 -120 -120 -90 {lab=an}
C {lab_pin.sym} -120 -90 0 1 {name=l18 lab=an}
N -160 -170 -190 -170 {lab=fb}
C {lab_pin.sym} -190 -170 0 0 {name=l19 lab=fb}
N -160 -130 -190 -130 {lab=GND}
C {lab_pin.sym} -190 -130 0 0 {name=l20 lab=GND}

T {output servo} -640 0 0 0 0.4 0.4 {}
C {vcvs.sym} -560 100 0 0 {name=Esense value=1000}
N -560 70 -560 40 {lab=sense}
C {lab_pin.sym} -560 40 0 1 {name=l21 lab=sense}
N -560 130 -560 160 {lab=GND}
C {gnd.sym} -560 160 0 0 {name=l22 lab=GND}
N -600 80 -630 80 {lab=outp}
C {lab_pin.sym} -630 80 0 0 {name=l23 lab=outp}
N -600 120 -630 120 {lab=outn}
C {lab_pin.sym} -630 120 0 0 {name=l24 lab=outn}
C {res.sym} -420 100 0 0 {name=Rservo value=1e9 m=1}
N -420 70 -420 40 {lab=sense}
C {lab_pin.sym} -420 40 0 1 {name=l25 lab=sense}
N -420 130 -420 160 {lab=fb}
C {lab_pin.sym} -420 160 0 1 {name=l26 lab=fb}
C {capa.sym} -300 100 0 0 {name=Cservo value=1e3 m=1}
N -300 70 -300 40 {lab=fb}
C {lab_pin.sym} -300 40 0 1 {name=l27 lab=fb}
N -300 130 -300 160 {lab=GND}
C {gnd.sym} -300 160 0 0 {name=l28 lab=GND}

T {amplifier and loads} 160 -250 0 0 0.4 0.4 {}
C {amplifier.sym} 400 0 0 0 {name=x1}
N 260 -90 200 -90 {lab=inp}
C {lab_pin.sym} 200 -90 0 0 {name=l29 lab=inp}
N 260 -70 200 -70 {lab=inn}
C {lab_pin.sym} 200 -70 0 0 {name=l30 lab=inn}
N 260 -50 200 -50 {lab=vocm}
C {lab_pin.sym} 200 -50 0 0 {name=l31 lab=vocm}
N 260 -30 200 -30 {lab=ibias}
C {lab_pin.sym} 200 -30 0 0 {name=l32 lab=ibias}
N 260 -10 200 -10 {lab=GND}
C {lab_pin.sym} 200 -10 0 0 {name=l33 lab=GND}
N 260 10 200 10 {lab=GND}
C {lab_pin.sym} 200 10 0 0 {name=l34 lab=GND}
N 260 30 200 30 {lab=GND}
C {lab_pin.sym} 200 30 0 0 {name=l35 lab=GND}
N 260 50 200 50 {lab=vdd}
C {lab_pin.sym} 200 50 0 0 {name=l36 lab=vdd}
N 260 70 200 70 {lab=vdd}
C {lab_pin.sym} 200 70 0 0 {name=l37 lab=vdd}
N 260 90 200 90 {lab=GND}
C {lab_pin.sym} 200 90 0 0 {name=l38 lab=GND}
N 400 -130 400 -160 {lab=vdd}
C {lab_pin.sym} 400 -160 0 1 {name=l39 lab=vdd}
N 400 130 400 160 {lab=GND}
C {gnd.sym} 400 160 0 0 {name=l40 lab=GND}
N 540 -10 600 -10 {lab=outp}
C {lab_pin.sym} 600 -10 0 1 {name=l41 lab=outp}
N 540 10 600 10 {lab=outn}
C {lab_pin.sym} 600 10 0 1 {name=l42 lab=outn}
C {capa.sym} 720 60 0 0 {name=Cloadp value=1p m=1}
N 720 30 720 0 {lab=outp}
C {lab_pin.sym} 720 0 0 1 {name=l43 lab=outp}
N 720 90 720 120 {lab=GND}
C {gnd.sym} 720 120 0 0 {name=l44 lab=GND}
C {capa.sym} 840 60 0 0 {name=Cloadn value=1p m=1}
N 840 30 840 0 {lab=outn}
C {lab_pin.sym} 840 0 0 1 {name=l45 lab=outn}
N 840 90 840 120 {lab=GND}
C {gnd.sym} 840 120 0 0 {name=l46 lab=GND}

C {code_shown.sym} -640 340 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.option reltol=1e-5 gminsteps=0 noopiter srcsteps=100 klu
"}
C {code_shown.sym} 0 340 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set numdgt=10
op
let out_p = v(outp)
let out_n = v(outn)
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
print out_p out_n out_diff in_diff
ac lin 1 1 1
let gain_mid_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_mid_db
echo testbench done
.endc
"}
