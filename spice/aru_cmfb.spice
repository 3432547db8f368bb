.subckt aru_cmfb vdd vss voutp voutm vref cmc vbp vbn vcn pd

* SENSE
XRSP voutp sense vss rhigh w=1u l=141u                    ; 200 kOhm
XRSM voutm sense vss rhigh w=1u l=141u
XCBP voutp sense cap_cmim w=17u l=17u                     ; 0.43 pF, three times the pair's gate
XCBM voutm sense cap_cmim w=17u l=17u

* ERROR PAIR
* The tail is 2 % over its 7:1 ratio to the bias source. The fold's top sources run at
* about 0.25 V of Vds and give 3 % less than their ratio, and the injection devices must
* make up the difference with the outputs at vref.
XMET etail vbp vdd vdd sg13_hv_pmos w=114.4u l=2u ng=8    ; 14.3 uA
* The degeneration is not switched in lp. The pair's gm falls with the bias there, but so do
* the fold's and the output stages', and the CM margin stays above 73 deg at lp = 1.
XRDS etail es vss rppd w=1u l=19u                         ; 5 kOhm degeneration
XRDR etail er vss rppd w=1u l=19u
XMES cmc sense es es sg13_hv_pmos w=48u l=1u ng=4        ; 48 um2, for the output CM of each die
XMER dr vref er er sg13_hv_pmos w=48u l=1u ng=4

* CMC MIRROR
* The diodes sit under copies of the fold cascodes, so their drains stand where the sinks' do.
XMCDC cmc vcn cd vss sg13_hv_nmos w=16.8u l=0.6u ng=2     ; fold cascode density at 7 uA
XMCD cd cmc vss vss sg13_hv_nmos w=24u l=4u ng=2          ; 1:1 with the injection devices
XMCRC dr vcn crd vss sg13_hv_nmos w=16.8u l=0.6u ng=2
XMCR crd dr vss vss sg13_hv_nmos w=24u l=4u ng=2          ; balances the pair's drains

* POWER-DOWN
XMQ cmc pd vss vss sg13_hv_nmos w=1u l=0.6u
.ends
