v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arudriver_pga at gain 8 from core-level pins, 10 kHz, 2 Vpp differential at the outputs} -600 -320 0 0 0.4 0.4 {}
T {g1 g0 = 11 from the 1.2 V core supply through 1 kOhm, pd and lp low} -600 -280 0 0 0.25 0.25 {}
C {arudriver_pga.sym} 0 0 0 0 {name=U1}
C {devices/lab_pin.sym} -120 -80 0 0 {name=p1 sig_type=std_logic lab=ainp}
C {devices/lab_pin.sym} -120 -60 0 0 {name=p2 sig_type=std_logic lab=ainm}
C {devices/lab_pin.sym} -120 -20 0 0 {name=p3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -120 20 0 0 {name=p4 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -120 40 0 0 {name=p5 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} -120 60 0 0 {name=p6 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -120 80 0 0 {name=p7 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p8 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} 120 20 0 1 {name=p9 sig_type=std_logic lab=voutm}
C {devices/lab_pin.sym} -20 -120 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=p11 sig_type=std_logic lab=vddd}
C {devices/gnd.sym} 0 120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -600 -40 0 0 {name=VSP value="sin(1.5 0.0625 10k)"}
C {devices/lab_pin.sym} -600 -70 0 1 {name=p12 sig_type=std_logic lab=srcp}
C {devices/gnd.sym} -600 -10 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -480 -40 0 0 {name=VSM value="sin(1.5 -0.0625 10k)"}
C {devices/lab_pin.sym} -480 -70 0 1 {name=p13 sig_type=std_logic lab=srcm}
C {devices/gnd.sym} -480 -10 0 0 {name=l3 lab=GND}
C {devices/res.sym} -400 -200 1 0 {name=RSP value=50 m=1}
C {devices/lab_pin.sym} -430 -200 0 0 {name=p14 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -370 -200 0 1 {name=p15 sig_type=std_logic lab=ainp}
C {devices/res.sym} -400 -140 1 0 {name=RSM value=50 m=1}
C {devices/lab_pin.sym} -430 -140 0 0 {name=p16 sig_type=std_logic lab=srcm}
C {devices/lab_pin.sym} -370 -140 0 1 {name=p17 sig_type=std_logic lab=ainm}
C {devices/capa.sym} 300 60 0 0 {name=CLP value=5p m=1}
C {devices/lab_pin.sym} 300 30 0 1 {name=p18 sig_type=std_logic lab=voutp}
C {devices/gnd.sym} 300 90 0 0 {name=l4 lab=GND}
C {devices/capa.sym} 400 60 0 0 {name=CLM value=5p m=1}
C {devices/lab_pin.sym} 400 30 0 1 {name=p19 sig_type=std_logic lab=voutm}
C {devices/gnd.sym} 400 90 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -600 120 0 0 {name=VDD value="pwl(0 0 5u 3.3)"}
C {devices/lab_pin.sym} -600 90 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -600 150 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -480 120 0 0 {name=VREF value=1.5}
C {devices/lab_pin.sym} -480 90 0 1 {name=p21 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -480 150 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} -360 120 0 0 {name=VDDD value=1.2}
C {devices/lab_pin.sym} -360 90 0 1 {name=p22 sig_type=std_logic lab=vddd}
C {devices/gnd.sym} -360 150 0 0 {name=l8 lab=GND}
C {devices/res.sym} -250 40 1 0 {name=RPD value=1k m=1}
C {devices/lab_pin.sym} -280 40 0 0 {name=p23 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -220 40 0 1 {name=p24 sig_type=std_logic lab=pd}
C {devices/res.sym} -250 100 1 0 {name=RLP value=1k m=1}
C {devices/lab_pin.sym} -280 100 0 0 {name=p25 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -220 100 0 1 {name=p26 sig_type=std_logic lab=lp}
C {devices/res.sym} -250 160 1 0 {name=RG0 value=1k m=1}
C {devices/lab_pin.sym} -280 160 0 0 {name=p27 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -220 160 0 1 {name=p28 sig_type=std_logic lab=g0}
C {devices/res.sym} -250 220 1 0 {name=RG1 value=1k m=1}
C {devices/lab_pin.sym} -280 220 0 0 {name=p29 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -220 220 0 1 {name=p30 sig_type=std_logic lab=g1}
C {devices/code_shown.sym} -600 300 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
"}
C {devices/code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true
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
