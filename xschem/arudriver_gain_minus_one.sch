v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arudriver in gain -1, 10 kHz, 2 Vpp differential} -600 -320 0 0 0.4 0.4 {}
T {50 Ohm source plus 49.95 kOhm input resistor equals the 50 kOhm feedback resistor} -600 -280 0 0 0.25 0.25 {}
C {arudriver.sym} 0 0 0 0 {name=U1}
C {devices/lab_pin.sym} -120 -60 0 0 {name=p1 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -120 -40 0 0 {name=p2 sig_type=std_logic lab=vinm}
C {devices/lab_pin.sym} -120 20 0 0 {name=p3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -120 40 0 0 {name=p4 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -120 60 0 0 {name=p29 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p5 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} 120 20 0 1 {name=p6 sig_type=std_logic lab=voutm}
C {devices/lab_pin.sym} 0 -100 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -600 -40 0 0 {name=VSP value="sin(1.5 0.5 10k)"}
C {devices/lab_pin.sym} -600 -70 0 1 {name=p8 sig_type=std_logic lab=srcp}
C {devices/gnd.sym} -600 -10 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -480 -40 0 0 {name=VSM value="sin(1.5 -0.5 10k)"}
C {devices/lab_pin.sym} -480 -70 0 1 {name=p9 sig_type=std_logic lab=srcm}
C {devices/gnd.sym} -480 -10 0 0 {name=l3 lab=GND}
C {devices/res.sym} -400 -200 1 0 {name=RSP value=50 m=1}
C {devices/lab_pin.sym} -430 -200 0 0 {name=p10 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -370 -200 0 1 {name=p11 sig_type=std_logic lab=inp}
C {devices/res.sym} -400 -140 1 0 {name=RSM value=50 m=1}
C {devices/lab_pin.sym} -430 -140 0 0 {name=p12 sig_type=std_logic lab=srcm}
C {devices/lab_pin.sym} -370 -140 0 1 {name=p13 sig_type=std_logic lab=inm}
C {devices/res.sym} -250 -200 1 0 {name=RIP value=49.95k m=1}
C {devices/lab_pin.sym} -280 -200 0 0 {name=p14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -220 -200 0 1 {name=p15 sig_type=std_logic lab=vinm}
C {devices/res.sym} -250 -140 1 0 {name=RIM value=49.95k m=1}
C {devices/lab_pin.sym} -280 -140 0 0 {name=p16 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} -220 -140 0 1 {name=p17 sig_type=std_logic lab=vinp}
C {devices/res.sym} 150 -200 1 0 {name=RFP value=50k m=1}
C {devices/lab_pin.sym} 120 -200 0 0 {name=p18 sig_type=std_logic lab=vinm}
C {devices/lab_pin.sym} 180 -200 0 1 {name=p19 sig_type=std_logic lab=voutp}
C {devices/res.sym} 150 -140 1 0 {name=RFM value=50k m=1}
C {devices/lab_pin.sym} 120 -140 0 0 {name=p20 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 180 -140 0 1 {name=p21 sig_type=std_logic lab=voutm}
C {devices/capa.sym} 300 60 0 0 {name=CLP value=5p m=1}
C {devices/lab_pin.sym} 300 30 0 1 {name=p22 sig_type=std_logic lab=voutp}
C {devices/gnd.sym} 300 90 0 0 {name=l4 lab=GND}
C {devices/capa.sym} 400 60 0 0 {name=CLM value=5p m=1}
C {devices/lab_pin.sym} 400 30 0 1 {name=p23 sig_type=std_logic lab=voutm}
C {devices/gnd.sym} 400 90 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -600 120 0 0 {name=VDD value="pwl(0 0 5u 3.3)"}
C {devices/lab_pin.sym} -600 90 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -600 150 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -480 120 0 0 {name=VREF value=1.5}
C {devices/lab_pin.sym} -480 90 0 1 {name=p25 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -480 150 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} -360 120 0 0 {name=VPD value=0}
C {devices/lab_pin.sym} -360 90 0 1 {name=p26 sig_type=std_logic lab=pdsrc}
C {devices/gnd.sym} -360 150 0 0 {name=l8 lab=GND}
C {devices/res.sym} -250 60 1 0 {name=RPD value=1k m=1}
C {devices/lab_pin.sym} -280 60 0 0 {name=p27 sig_type=std_logic lab=pdsrc}
C {devices/lab_pin.sym} -220 60 0 1 {name=p28 sig_type=std_logic lab=pd}
C {devices/vsource.sym} -360 200 0 0 {name=VLP value=0}
C {devices/lab_pin.sym} -360 170 0 1 {name=p30 sig_type=std_logic lab=lpsrc}
C {devices/gnd.sym} -360 230 0 0 {name=l9 lab=GND}
C {devices/res.sym} -250 140 1 0 {name=RLP value=1k m=1}
C {devices/lab_pin.sym} -280 140 0 0 {name=p31 sig_type=std_logic lab=lpsrc}
C {devices/lab_pin.sym} -220 140 0 1 {name=p32 sig_type=std_logic lab=lp}
C {devices/code_shown.sym} -600 260 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
"}
C {devices/code_shown.sym} -100 260 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set num_threads=1
save srcp srcm voutp voutm
tran 50n 300u 0 50n uic
let vid = v(srcp) - v(srcm)
let vod = v(voutp) - v(voutm)
let product = vod * vid
let square = vid * vid
meas tran product_area integ product from=200u to=300u
meas tran square_area integ square from=200u to=300u
meas tran vod_max max vod from=200u to=300u
meas tran vod_min min vod from=200u to=300u
let gain = product_area / square_area
let output_amplitude = (vod_max - vod_min) / 2
echo gain = $&gain
echo output_amplitude = $&output_amplitude
.endc
"}
