* Written by model/arudriver_pga_model.py from the units and taps of spice/aru_gain.py and the wire loads of
* spice/arudriver_pga.spice. Edit the script and run it again, not this file.
.subckt arudriver_pga_model ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd
+ runit=974.1 cunit=2.557e-14 clead=7.042e-13 rtap=1827 csum=5.266e-14 vddd_on=0.6 pin_width=0.01

NAMP vinp vinm voutp voutm vref vdd vss pdh lph arudriver_fit

* CONTROL AT THE CORE SUPPLY
* Each pin switches at vddd/2. Below vddd_on the macro is held in its safe state (pd = 1, lp = 0, gain 1).
Bpresent present vss V = 0.5 * (1 + tanh((V(vddd, vss) - {vddd_on}) / {pin_width}))
Bpd pdbit vss V = 0.5 * (1 + tanh((V(pd, vss) - V(vddd, vss) / 2) / {pin_width}))
Blp lpbit vss V = 0.5 * (1 + tanh((V(lp, vss) - V(vddd, vss) / 2) / {pin_width}))
Bg0 g0bit vss V = V(present, vss) * 0.5 * (1 + tanh((V(g0, vss) - V(vddd, vss) / 2) / {pin_width}))
Bg1 g1bit vss V = V(present, vss) * 0.5 * (1 + tanh((V(g1, vss) - V(vddd, vss) / 2) / {pin_width}))
Bpdh pdh vss V = V(vdd, vss) * (1 - V(present, vss) * (1 - V(pdbit, vss)))
Blph lph vss V = V(vdd, vss) * V(present, vss) * V(lpbit, vss)

* TAP SELECT
Ben1 en1 vss V = (1 - V(g1bit, vss)) * (1 - V(g0bit, vss))
Ben2 en2 vss V = (1 - V(g1bit, vss)) * V(g0bit, vss)
Ben4 en4 vss V = V(g1bit, vss) * (1 - V(g0bit, vss))
Ben8 en8 vss V = V(g1bit, vss) * V(g0bit, vss)

* STRING P, ainp TO voutm
RP1 ainp p1 {runit}
RP2 p1 p2 {runit}
RP3 p2 p3 {runit}
RP4 p3 p4 {runit}
RP5 p4 p5 {runit}
RP6 p5 p6 {runit}
RP7 p6 p7 {runit}
RP8 p7 p8 {runit}
RP9 p8 p9 {runit}
RP10 p9 p10 {runit}
RP11 p10 p11 {runit}
RP12 p11 p12 {runit}
RP13 p12 p13 {runit}
RP14 p13 p14 {runit}
RP15 p14 p15 {runit}
RP16 p15 p16 {runit}
RP17 p16 p17 {runit}
RP18 p17 p18 {runit}
RP19 p18 p19 {runit}
RP20 p19 p20 {runit}
RP21 p20 p21 {runit}
RP22 p21 p22 {runit}
RP23 p22 p23 {runit}
RP24 p23 p24 {runit}
RP25 p24 p25 {runit}
RP26 p25 p26 {runit}
RP27 p26 p27 {runit}
RP28 p27 p28 {runit}
RP29 p28 p29 {runit}
RP30 p29 p30 {runit}
RP31 p30 p31 {runit}
RP32 p31 p32 {runit}
RP33 p32 p33 {runit}
RP34 p33 p34 {runit}
RP35 p34 p35 {runit}
RP36 p35 p36 {runit}
RP37 p36 p37 {runit}
RP38 p37 p38 {runit}
RP39 p38 p39 {runit}
RP40 p39 p40 {runit}
RP41 p40 p41 {runit}
RP42 p41 p42 {runit}
RP43 p42 p43 {runit}
RP44 p43 p44 {runit}
RP45 p44 p45 {runit}
RP46 p45 p46 {runit}
RP47 p46 p47 {runit}
RP48 p47 p48 {runit}
RP49 p48 p49 {runit}
RP50 p49 p50 {runit}
RP51 p50 p51 {runit}
RP52 p51 p52 {runit}
RP53 p52 p53 {runit}
RP54 p53 p54 {runit}
RP55 p54 p55 {runit}
RP56 p55 p56 {runit}
RP57 p56 p57 {runit}
RP58 p57 p58 {runit}
RP59 p58 p59 {runit}
RP60 p59 p60 {runit}
RP61 p60 p61 {runit}
RP62 p61 p62 {runit}
RP63 p62 p63 {runit}
RP64 p63 p64 {runit}
RP65 p64 p65 {runit}
RP66 p65 p66 {runit}
RP67 p66 p67 {runit}
RP68 p67 p68 {runit}
RP69 p68 p69 {runit}
RP70 p69 p70 {runit}
RP71 p70 p71 {runit}
RP72 p71 p72 {runit}
RP73 p72 p73 {runit}
RP74 p73 p74 {runit}
RP75 p74 p75 {runit}
RP76 p75 p76 {runit}
RP77 p76 p77 {runit}
RP78 p77 p78 {runit}
RP79 p78 p79 {runit}
RP80 p79 p80 {runit}
RP81 p80 p81 {runit}
RP82 p81 p82 {runit}
RP83 p82 p83 {runit}
RP84 p83 p84 {runit}
RP85 p84 p85 {runit}
RP86 p85 p86 {runit}
RP87 p86 p87 {runit}
RP88 p87 p88 {runit}
RP89 p88 p89 {runit}
RP90 p89 voutm {runit}
CP0 ainp vss {cunit / 2}
CP1 p1 vss {cunit}
CP2 p2 vss {cunit}
CP3 p3 vss {cunit}
CP4 p4 vss {cunit}
CP5 p5 vss {cunit}
CP6 p6 vss {cunit}
CP7 p7 vss {cunit}
CP8 p8 vss {cunit}
CP9 p9 vss {cunit}
CP10 p10 vss {cunit}
CP11 p11 vss {cunit}
CP12 p12 vss {cunit}
CP13 p13 vss {cunit}
CP14 p14 vss {cunit}
CP15 p15 vss {cunit}
CP16 p16 vss {cunit}
CP17 p17 vss {cunit}
CP18 p18 vss {cunit}
CP19 p19 vss {cunit}
CP20 p20 vss {cunit}
CP21 p21 vss {cunit}
CP22 p22 vss {cunit}
CP23 p23 vss {cunit}
CP24 p24 vss {cunit}
CP25 p25 vss {cunit}
CP26 p26 vss {cunit}
CP27 p27 vss {cunit}
CP28 p28 vss {cunit}
CP29 p29 vss {cunit}
CP30 p30 vss {cunit}
CP31 p31 vss {cunit}
CP32 p32 vss {cunit}
CP33 p33 vss {cunit}
CP34 p34 vss {cunit}
CP35 p35 vss {cunit}
CP36 p36 vss {cunit}
CP37 p37 vss {cunit}
CP38 p38 vss {cunit}
CP39 p39 vss {cunit}
CP40 p40 vss {cunit}
CP41 p41 vss {cunit}
CP42 p42 vss {cunit}
CP43 p43 vss {cunit}
CP44 p44 vss {cunit}
CP45 p45 vss {cunit}
CP46 p46 vss {cunit}
CP47 p47 vss {cunit}
CP48 p48 vss {cunit}
CP49 p49 vss {cunit}
CP50 p50 vss {cunit}
CP51 p51 vss {cunit}
CP52 p52 vss {cunit}
CP53 p53 vss {cunit}
CP54 p54 vss {cunit}
CP55 p55 vss {cunit}
CP56 p56 vss {cunit}
CP57 p57 vss {cunit}
CP58 p58 vss {cunit}
CP59 p59 vss {cunit}
CP60 p60 vss {cunit}
CP61 p61 vss {cunit}
CP62 p62 vss {cunit}
CP63 p63 vss {cunit}
CP64 p64 vss {cunit}
CP65 p65 vss {cunit}
CP66 p66 vss {cunit}
CP67 p67 vss {cunit}
CP68 p68 vss {cunit}
CP69 p69 vss {cunit}
CP70 p70 vss {cunit}
CP71 p71 vss {cunit}
CP72 p72 vss {cunit}
CP73 p73 vss {cunit}
CP74 p74 vss {cunit}
CP75 p75 vss {cunit}
CP76 p76 vss {cunit}
CP77 p77 vss {cunit}
CP78 p78 vss {cunit}
CP79 p79 vss {cunit}
CP80 p80 vss {cunit}
CP81 p81 vss {cunit}
CP82 p82 vss {cunit}
CP83 p83 vss {cunit}
CP84 p84 vss {cunit}
CP85 p85 vss {cunit}
CP86 p86 vss {cunit}
CP87 p87 vss {cunit}
CP88 p88 vss {cunit}
CP89 p89 vss {cunit}
CP90 voutm vss {cunit / 2}

* STRING M, ainm TO voutp
RM1 ainm m1 {runit}
RM2 m1 m2 {runit}
RM3 m2 m3 {runit}
RM4 m3 m4 {runit}
RM5 m4 m5 {runit}
RM6 m5 m6 {runit}
RM7 m6 m7 {runit}
RM8 m7 m8 {runit}
RM9 m8 m9 {runit}
RM10 m9 m10 {runit}
RM11 m10 m11 {runit}
RM12 m11 m12 {runit}
RM13 m12 m13 {runit}
RM14 m13 m14 {runit}
RM15 m14 m15 {runit}
RM16 m15 m16 {runit}
RM17 m16 m17 {runit}
RM18 m17 m18 {runit}
RM19 m18 m19 {runit}
RM20 m19 m20 {runit}
RM21 m20 m21 {runit}
RM22 m21 m22 {runit}
RM23 m22 m23 {runit}
RM24 m23 m24 {runit}
RM25 m24 m25 {runit}
RM26 m25 m26 {runit}
RM27 m26 m27 {runit}
RM28 m27 m28 {runit}
RM29 m28 m29 {runit}
RM30 m29 m30 {runit}
RM31 m30 m31 {runit}
RM32 m31 m32 {runit}
RM33 m32 m33 {runit}
RM34 m33 m34 {runit}
RM35 m34 m35 {runit}
RM36 m35 m36 {runit}
RM37 m36 m37 {runit}
RM38 m37 m38 {runit}
RM39 m38 m39 {runit}
RM40 m39 m40 {runit}
RM41 m40 m41 {runit}
RM42 m41 m42 {runit}
RM43 m42 m43 {runit}
RM44 m43 m44 {runit}
RM45 m44 m45 {runit}
RM46 m45 m46 {runit}
RM47 m46 m47 {runit}
RM48 m47 m48 {runit}
RM49 m48 m49 {runit}
RM50 m49 m50 {runit}
RM51 m50 m51 {runit}
RM52 m51 m52 {runit}
RM53 m52 m53 {runit}
RM54 m53 m54 {runit}
RM55 m54 m55 {runit}
RM56 m55 m56 {runit}
RM57 m56 m57 {runit}
RM58 m57 m58 {runit}
RM59 m58 m59 {runit}
RM60 m59 m60 {runit}
RM61 m60 m61 {runit}
RM62 m61 m62 {runit}
RM63 m62 m63 {runit}
RM64 m63 m64 {runit}
RM65 m64 m65 {runit}
RM66 m65 m66 {runit}
RM67 m66 m67 {runit}
RM68 m67 m68 {runit}
RM69 m68 m69 {runit}
RM70 m69 m70 {runit}
RM71 m70 m71 {runit}
RM72 m71 m72 {runit}
RM73 m72 m73 {runit}
RM74 m73 m74 {runit}
RM75 m74 m75 {runit}
RM76 m75 m76 {runit}
RM77 m76 m77 {runit}
RM78 m77 m78 {runit}
RM79 m78 m79 {runit}
RM80 m79 m80 {runit}
RM81 m80 m81 {runit}
RM82 m81 m82 {runit}
RM83 m82 m83 {runit}
RM84 m83 m84 {runit}
RM85 m84 m85 {runit}
RM86 m85 m86 {runit}
RM87 m86 m87 {runit}
RM88 m87 m88 {runit}
RM89 m88 m89 {runit}
RM90 m89 voutp {runit}
CM0 ainm vss {cunit / 2}
CM1 m1 vss {cunit}
CM2 m2 vss {cunit}
CM3 m3 vss {cunit}
CM4 m4 vss {cunit}
CM5 m5 vss {cunit}
CM6 m6 vss {cunit}
CM7 m7 vss {cunit}
CM8 m8 vss {cunit}
CM9 m9 vss {cunit}
CM10 m10 vss {cunit}
CM11 m11 vss {cunit}
CM12 m12 vss {cunit}
CM13 m13 vss {cunit}
CM14 m14 vss {cunit}
CM15 m15 vss {cunit}
CM16 m16 vss {cunit}
CM17 m17 vss {cunit}
CM18 m18 vss {cunit}
CM19 m19 vss {cunit}
CM20 m20 vss {cunit}
CM21 m21 vss {cunit}
CM22 m22 vss {cunit}
CM23 m23 vss {cunit}
CM24 m24 vss {cunit}
CM25 m25 vss {cunit}
CM26 m26 vss {cunit}
CM27 m27 vss {cunit}
CM28 m28 vss {cunit}
CM29 m29 vss {cunit}
CM30 m30 vss {cunit}
CM31 m31 vss {cunit}
CM32 m32 vss {cunit}
CM33 m33 vss {cunit}
CM34 m34 vss {cunit}
CM35 m35 vss {cunit}
CM36 m36 vss {cunit}
CM37 m37 vss {cunit}
CM38 m38 vss {cunit}
CM39 m39 vss {cunit}
CM40 m40 vss {cunit}
CM41 m41 vss {cunit}
CM42 m42 vss {cunit}
CM43 m43 vss {cunit}
CM44 m44 vss {cunit}
CM45 m45 vss {cunit}
CM46 m46 vss {cunit}
CM47 m47 vss {cunit}
CM48 m48 vss {cunit}
CM49 m49 vss {cunit}
CM50 m50 vss {cunit}
CM51 m51 vss {cunit}
CM52 m52 vss {cunit}
CM53 m53 vss {cunit}
CM54 m54 vss {cunit}
CM55 m55 vss {cunit}
CM56 m56 vss {cunit}
CM57 m57 vss {cunit}
CM58 m58 vss {cunit}
CM59 m59 vss {cunit}
CM60 m60 vss {cunit}
CM61 m61 vss {cunit}
CM62 m62 vss {cunit}
CM63 m63 vss {cunit}
CM64 m64 vss {cunit}
CM65 m65 vss {cunit}
CM66 m66 vss {cunit}
CM67 m67 vss {cunit}
CM68 m68 vss {cunit}
CM69 m69 vss {cunit}
CM70 m70 vss {cunit}
CM71 m71 vss {cunit}
CM72 m72 vss {cunit}
CM73 m73 vss {cunit}
CM74 m74 vss {cunit}
CM75 m75 vss {cunit}
CM76 m76 vss {cunit}
CM77 m77 vss {cunit}
CM78 m78 vss {cunit}
CM79 m79 vss {cunit}
CM80 m80 vss {cunit}
CM81 m81 vss {cunit}
CM82 m82 vss {cunit}
CM83 m83 vss {cunit}
CM84 m84 vss {cunit}
CM85 m85 vss {cunit}
CM86 m86 vss {cunit}
CM87 m87 vss {cunit}
CM88 m88 vss {cunit}
CM89 m89 vss {cunit}
CM90 voutp vss {cunit / 2}

* TAP GATES
* A conductance of rtap while selected, the parallel gates' on-resistance at the summing node's 1.5 V.
* An off gate passes 1 pS, so that a summing node never floats while the operating point is sought.
BTP1 p45 vinp I = V(p45, vinp) * (V(en1, vss) / {rtap} + 1e-12)
BTP2 p30 vinp I = V(p30, vinp) * (V(en2, vss) / {rtap} + 1e-12)
BTP4 p18 vinp I = V(p18, vinp) * (V(en4, vss) / {rtap} + 1e-12)
BTP8 p10 vinp I = V(p10, vinp) * (V(en8, vss) / {rtap} + 1e-12)
BTM1 m45 vinm I = V(m45, vinm) * (V(en1, vss) / {rtap} + 1e-12)
BTM2 m30 vinm I = V(m30, vinm) * (V(en2, vss) / {rtap} + 1e-12)
BTM4 m18 vinm I = V(m18, vinm) * (V(en4, vss) / {rtap} + 1e-12)
BTM8 m10 vinm I = V(m10, vinm) * (V(en8, vss) / {rtap} + 1e-12)

* PHASE-LEAD CAPS
Cleadp vinp voutm {clead}
Cleadm vinm voutp {clead}

* SUMMING NODES
* The tap gates' capacitance and the drawing's wires at each amplifier input
Csump vinp vss {csum}
Csumm vinm vss {csum}

* WIRE LOADS
Cw_endm voutm vss 41.3f
Cw_endp voutp vss 44.2f
Cw_vinm vinm vss 33.6f
Cw_vinp vinp vss 34.6f
Cw_voutm voutm vss 41.3f
Cw_voutp voutp vss 44.2f
.ends
