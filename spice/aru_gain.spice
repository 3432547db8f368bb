* Written by spice/aru_gain.py, which types out the 180 unit lines; the gates, the phase-lead caps and the
* decoder below are hand-written in that script. Edit the script and run it again, not this file.
.subckt aru_gain ainp ainm voutp voutm vinp vinm vdd vss g0 g1

* STRING P, ainp TO voutm
XRP1 ainp p1 vss rppd w=7u l=26u
XRP2 p1 p2 vss rppd w=7u l=26u
XRP3 p2 p3 vss rppd w=7u l=26u
XRP4 p3 p4 vss rppd w=7u l=26u
XRP5 p4 p5 vss rppd w=7u l=26u
XRP6 p5 p6 vss rppd w=7u l=26u
XRP7 p6 p7 vss rppd w=7u l=26u
XRP8 p7 p8 vss rppd w=7u l=26u
XRP9 p8 p9 vss rppd w=7u l=26u
XRP10 p9 p10 vss rppd w=7u l=26u
XRP11 p10 p11 vss rppd w=7u l=26u
XRP12 p11 p12 vss rppd w=7u l=26u
XRP13 p12 p13 vss rppd w=7u l=26u
XRP14 p13 p14 vss rppd w=7u l=26u
XRP15 p14 p15 vss rppd w=7u l=26u
XRP16 p15 p16 vss rppd w=7u l=26u
XRP17 p16 p17 vss rppd w=7u l=26u
XRP18 p17 p18 vss rppd w=7u l=26u
XRP19 p18 p19 vss rppd w=7u l=26u
XRP20 p19 p20 vss rppd w=7u l=26u
XRP21 p20 p21 vss rppd w=7u l=26u
XRP22 p21 p22 vss rppd w=7u l=26u
XRP23 p22 p23 vss rppd w=7u l=26u
XRP24 p23 p24 vss rppd w=7u l=26u
XRP25 p24 p25 vss rppd w=7u l=26u
XRP26 p25 p26 vss rppd w=7u l=26u
XRP27 p26 p27 vss rppd w=7u l=26u
XRP28 p27 p28 vss rppd w=7u l=26u
XRP29 p28 p29 vss rppd w=7u l=26u
XRP30 p29 p30 vss rppd w=7u l=26u
XRP31 p30 p31 vss rppd w=7u l=26u
XRP32 p31 p32 vss rppd w=7u l=26u
XRP33 p32 p33 vss rppd w=7u l=26u
XRP34 p33 p34 vss rppd w=7u l=26u
XRP35 p34 p35 vss rppd w=7u l=26u
XRP36 p35 p36 vss rppd w=7u l=26u
XRP37 p36 p37 vss rppd w=7u l=26u
XRP38 p37 p38 vss rppd w=7u l=26u
XRP39 p38 p39 vss rppd w=7u l=26u
XRP40 p39 p40 vss rppd w=7u l=26u
XRP41 p40 p41 vss rppd w=7u l=26u
XRP42 p41 p42 vss rppd w=7u l=26u
XRP43 p42 p43 vss rppd w=7u l=26u
XRP44 p43 p44 vss rppd w=7u l=26u
XRP45 p44 p45 vss rppd w=7u l=26u
XRP46 p45 p46 vss rppd w=7u l=26u
XRP47 p46 p47 vss rppd w=7u l=26u
XRP48 p47 p48 vss rppd w=7u l=26u
XRP49 p48 p49 vss rppd w=7u l=26u
XRP50 p49 p50 vss rppd w=7u l=26u
XRP51 p50 p51 vss rppd w=7u l=26u
XRP52 p51 p52 vss rppd w=7u l=26u
XRP53 p52 p53 vss rppd w=7u l=26u
XRP54 p53 p54 vss rppd w=7u l=26u
XRP55 p54 p55 vss rppd w=7u l=26u
XRP56 p55 p56 vss rppd w=7u l=26u
XRP57 p56 p57 vss rppd w=7u l=26u
XRP58 p57 p58 vss rppd w=7u l=26u
XRP59 p58 p59 vss rppd w=7u l=26u
XRP60 p59 p60 vss rppd w=7u l=26u
XRP61 p60 p61 vss rppd w=7u l=26u
XRP62 p61 p62 vss rppd w=7u l=26u
XRP63 p62 p63 vss rppd w=7u l=26u
XRP64 p63 p64 vss rppd w=7u l=26u
XRP65 p64 p65 vss rppd w=7u l=26u
XRP66 p65 p66 vss rppd w=7u l=26u
XRP67 p66 p67 vss rppd w=7u l=26u
XRP68 p67 p68 vss rppd w=7u l=26u
XRP69 p68 p69 vss rppd w=7u l=26u
XRP70 p69 p70 vss rppd w=7u l=26u
XRP71 p70 p71 vss rppd w=7u l=26u
XRP72 p71 p72 vss rppd w=7u l=26u
XRP73 p72 p73 vss rppd w=7u l=26u
XRP74 p73 p74 vss rppd w=7u l=26u
XRP75 p74 p75 vss rppd w=7u l=26u
XRP76 p75 p76 vss rppd w=7u l=26u
XRP77 p76 p77 vss rppd w=7u l=26u
XRP78 p77 p78 vss rppd w=7u l=26u
XRP79 p78 p79 vss rppd w=7u l=26u
XRP80 p79 p80 vss rppd w=7u l=26u
XRP81 p80 p81 vss rppd w=7u l=26u
XRP82 p81 p82 vss rppd w=7u l=26u
XRP83 p82 p83 vss rppd w=7u l=26u
XRP84 p83 p84 vss rppd w=7u l=26u
XRP85 p84 p85 vss rppd w=7u l=26u
XRP86 p85 p86 vss rppd w=7u l=26u
XRP87 p86 p87 vss rppd w=7u l=26u
XRP88 p87 p88 vss rppd w=7u l=26u
XRP89 p88 p89 vss rppd w=7u l=26u
XRP90 p89 voutm vss rppd w=7u l=26u

* STRING M, ainm TO voutp
XRM1 ainm m1 vss rppd w=7u l=26u
XRM2 m1 m2 vss rppd w=7u l=26u
XRM3 m2 m3 vss rppd w=7u l=26u
XRM4 m3 m4 vss rppd w=7u l=26u
XRM5 m4 m5 vss rppd w=7u l=26u
XRM6 m5 m6 vss rppd w=7u l=26u
XRM7 m6 m7 vss rppd w=7u l=26u
XRM8 m7 m8 vss rppd w=7u l=26u
XRM9 m8 m9 vss rppd w=7u l=26u
XRM10 m9 m10 vss rppd w=7u l=26u
XRM11 m10 m11 vss rppd w=7u l=26u
XRM12 m11 m12 vss rppd w=7u l=26u
XRM13 m12 m13 vss rppd w=7u l=26u
XRM14 m13 m14 vss rppd w=7u l=26u
XRM15 m14 m15 vss rppd w=7u l=26u
XRM16 m15 m16 vss rppd w=7u l=26u
XRM17 m16 m17 vss rppd w=7u l=26u
XRM18 m17 m18 vss rppd w=7u l=26u
XRM19 m18 m19 vss rppd w=7u l=26u
XRM20 m19 m20 vss rppd w=7u l=26u
XRM21 m20 m21 vss rppd w=7u l=26u
XRM22 m21 m22 vss rppd w=7u l=26u
XRM23 m22 m23 vss rppd w=7u l=26u
XRM24 m23 m24 vss rppd w=7u l=26u
XRM25 m24 m25 vss rppd w=7u l=26u
XRM26 m25 m26 vss rppd w=7u l=26u
XRM27 m26 m27 vss rppd w=7u l=26u
XRM28 m27 m28 vss rppd w=7u l=26u
XRM29 m28 m29 vss rppd w=7u l=26u
XRM30 m29 m30 vss rppd w=7u l=26u
XRM31 m30 m31 vss rppd w=7u l=26u
XRM32 m31 m32 vss rppd w=7u l=26u
XRM33 m32 m33 vss rppd w=7u l=26u
XRM34 m33 m34 vss rppd w=7u l=26u
XRM35 m34 m35 vss rppd w=7u l=26u
XRM36 m35 m36 vss rppd w=7u l=26u
XRM37 m36 m37 vss rppd w=7u l=26u
XRM38 m37 m38 vss rppd w=7u l=26u
XRM39 m38 m39 vss rppd w=7u l=26u
XRM40 m39 m40 vss rppd w=7u l=26u
XRM41 m40 m41 vss rppd w=7u l=26u
XRM42 m41 m42 vss rppd w=7u l=26u
XRM43 m42 m43 vss rppd w=7u l=26u
XRM44 m43 m44 vss rppd w=7u l=26u
XRM45 m44 m45 vss rppd w=7u l=26u
XRM46 m45 m46 vss rppd w=7u l=26u
XRM47 m46 m47 vss rppd w=7u l=26u
XRM48 m47 m48 vss rppd w=7u l=26u
XRM49 m48 m49 vss rppd w=7u l=26u
XRM50 m49 m50 vss rppd w=7u l=26u
XRM51 m50 m51 vss rppd w=7u l=26u
XRM52 m51 m52 vss rppd w=7u l=26u
XRM53 m52 m53 vss rppd w=7u l=26u
XRM54 m53 m54 vss rppd w=7u l=26u
XRM55 m54 m55 vss rppd w=7u l=26u
XRM56 m55 m56 vss rppd w=7u l=26u
XRM57 m56 m57 vss rppd w=7u l=26u
XRM58 m57 m58 vss rppd w=7u l=26u
XRM59 m58 m59 vss rppd w=7u l=26u
XRM60 m59 m60 vss rppd w=7u l=26u
XRM61 m60 m61 vss rppd w=7u l=26u
XRM62 m61 m62 vss rppd w=7u l=26u
XRM63 m62 m63 vss rppd w=7u l=26u
XRM64 m63 m64 vss rppd w=7u l=26u
XRM65 m64 m65 vss rppd w=7u l=26u
XRM66 m65 m66 vss rppd w=7u l=26u
XRM67 m66 m67 vss rppd w=7u l=26u
XRM68 m67 m68 vss rppd w=7u l=26u
XRM69 m68 m69 vss rppd w=7u l=26u
XRM70 m69 m70 vss rppd w=7u l=26u
XRM71 m70 m71 vss rppd w=7u l=26u
XRM72 m71 m72 vss rppd w=7u l=26u
XRM73 m72 m73 vss rppd w=7u l=26u
XRM74 m73 m74 vss rppd w=7u l=26u
XRM75 m74 m75 vss rppd w=7u l=26u
XRM76 m75 m76 vss rppd w=7u l=26u
XRM77 m76 m77 vss rppd w=7u l=26u
XRM78 m77 m78 vss rppd w=7u l=26u
XRM79 m78 m79 vss rppd w=7u l=26u
XRM80 m79 m80 vss rppd w=7u l=26u
XRM81 m80 m81 vss rppd w=7u l=26u
XRM82 m81 m82 vss rppd w=7u l=26u
XRM83 m82 m83 vss rppd w=7u l=26u
XRM84 m83 m84 vss rppd w=7u l=26u
XRM85 m84 m85 vss rppd w=7u l=26u
XRM86 m85 m86 vss rppd w=7u l=26u
XRM87 m86 m87 vss rppd w=7u l=26u
XRM88 m87 m88 vss rppd w=7u l=26u
XRM89 m88 m89 vss rppd w=7u l=26u
XRM90 m89 voutp vss rppd w=7u l=26u

* TAP GATES
* Each gate carries only the charge of the amplifier input, never the signal current, so its
* on-resistance stays out of the gain. The off gates see any tap voltage from 0 V to VDD: rated lengths.
XTP1N p45 en1 vinp vss sg13_hv_nmos w=2u l=0.6u
XTP1P p45 en1b vinp vdd sg13_hv_pmos w=4u l=0.5u
XTP2N p30 en2 vinp vss sg13_hv_nmos w=2u l=0.6u
XTP2P p30 en2b vinp vdd sg13_hv_pmos w=4u l=0.5u
XTP4N p18 en4 vinp vss sg13_hv_nmos w=2u l=0.6u
XTP4P p18 en4b vinp vdd sg13_hv_pmos w=4u l=0.5u
XTP8N p10 en8 vinp vss sg13_hv_nmos w=2u l=0.6u
XTP8P p10 en8b vinp vdd sg13_hv_pmos w=4u l=0.5u
XTM1N m45 en1 vinm vss sg13_hv_nmos w=2u l=0.6u
XTM1P m45 en1b vinm vdd sg13_hv_pmos w=4u l=0.5u
XTM2N m30 en2 vinm vss sg13_hv_nmos w=2u l=0.6u
XTM2P m30 en2b vinm vdd sg13_hv_pmos w=4u l=0.5u
XTM4N m18 en4 vinm vss sg13_hv_nmos w=2u l=0.6u
XTM4P m18 en4b vinm vdd sg13_hv_pmos w=4u l=0.5u
XTM8N m10 en8 vinm vss sg13_hv_nmos w=2u l=0.6u
XTM8P m10 en8b vinm vdd sg13_hv_pmos w=4u l=0.5u

* PHASE-LEAD CAPS
* The string's own capacitance delays the feedback through Rf enough to ring at gain 1. Each cap gives
* its summing node a direct path from the output at high frequency. It only bridges Rf, so the DC gain
* stays the strings' ratio. 10.8 by 43.2 um, about 700 fF, is the shape that fits beside the tap gates.
XCFP vinp voutm cap_cmim w=10.8u l=43.2u
XCFM vinm voutp cap_cmim w=10.8u l=43.2u

* DECODER
* Exactly one select line high for each code: g1 g0 = 00, 01, 10, 11 selects the gain 1, 2, 4, 8.
XI0P g0b g0 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI0N g0b g0 vss vss sg13_hv_nmos w=1u l=0.6u
XI1P g1b g1 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI1N g1b g1 vss vss sg13_hv_nmos w=1u l=0.6u
XS1PA sx1 g1 vdd vdd sg13_hv_pmos w=4u l=0.5u
XS1PB en1 g0 sx1 vdd sg13_hv_pmos w=4u l=0.5u
XS1NA en1 g1 vss vss sg13_hv_nmos w=1u l=0.6u
XS1NB en1 g0 vss vss sg13_hv_nmos w=1u l=0.6u
XS2PA sx2 g1 vdd vdd sg13_hv_pmos w=4u l=0.5u
XS2PB en2 g0b sx2 vdd sg13_hv_pmos w=4u l=0.5u
XS2NA en2 g1 vss vss sg13_hv_nmos w=1u l=0.6u
XS2NB en2 g0b vss vss sg13_hv_nmos w=1u l=0.6u
XS4PA sx4 g1b vdd vdd sg13_hv_pmos w=4u l=0.5u
XS4PB en4 g0 sx4 vdd sg13_hv_pmos w=4u l=0.5u
XS4NA en4 g1b vss vss sg13_hv_nmos w=1u l=0.6u
XS4NB en4 g0 vss vss sg13_hv_nmos w=1u l=0.6u
XS8PA sx8 g1b vdd vdd sg13_hv_pmos w=4u l=0.5u
XS8PB en8 g0b sx8 vdd sg13_hv_pmos w=4u l=0.5u
XS8NA en8 g1b vss vss sg13_hv_nmos w=1u l=0.6u
XS8NB en8 g0b vss vss sg13_hv_nmos w=1u l=0.6u

* COMPLEMENTARY ENABLES
XE1P en1b en1 vdd vdd sg13_hv_pmos w=2u l=0.5u
XE1N en1b en1 vss vss sg13_hv_nmos w=1u l=0.6u
XE2P en2b en2 vdd vdd sg13_hv_pmos w=2u l=0.5u
XE2N en2b en2 vss vss sg13_hv_nmos w=1u l=0.6u
XE4P en4b en4 vdd vdd sg13_hv_pmos w=2u l=0.5u
XE4N en4b en4 vss vss sg13_hv_nmos w=1u l=0.6u
XE8P en8b en8 vdd vdd sg13_hv_pmos w=2u l=0.5u
XE8N en8b en8 vss vss sg13_hv_nmos w=1u l=0.6u
.ends
