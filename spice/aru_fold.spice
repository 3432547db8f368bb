.subckt aru_fold vdd vss vinp vinm gp_p gn_p gp_m gn_m cp_p cn_p cp_m cn_m cmc vbp vcp vbn vcn

* TAIL
XMT tail vbp vdd vdd sg13_hv_pmos w=80u l=2u ng=8         ; 10 uA

* INPUT PAIR
* Bulk on the common source, which lowers Vth and keeps the ss_cold input range.
XMIP cn_p vinp tail tail sg13_hv_pmos w=72u l=1u ng=4     ; 72 um2, width per uA as MP1, for noise and offset
XMIM cn_m vinm tail tail sg13_hv_pmos w=72u l=1u ng=4

* TOP SOURCES
XMTP cp_p vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4        ; 5 uA, 80 um2
XMTM cp_m vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4

* PMOS CASCODES
XMCP gp_p vcp cp_p vdd sg13_hv_pmos w=20u l=0.5u ng=2
XMCM gp_m vcp cp_m vdd sg13_hv_pmos w=20u l=0.5u ng=2

* NMOS CASCODES
* Rated length, because in power-down cn follows a held output through the Miller cap
* while vcn sits at VSS.
XMNCP gn_p vcn cn_p vss sg13_hv_nmos w=12u l=0.6u ng=2
XMNCM gn_m vcn cn_m vss sg13_hv_nmos w=12u l=0.6u ng=2

* FIXED SINKS
XMSP cn_p vbn vss vss sg13_hv_nmos w=24u l=4u ng=2         ; 3 uA, 96 um2
XMSM cn_m vbn vss vss sg13_hv_nmos w=24u l=4u ng=2

* CM INJECTION
* cmc sets 7 of the 10 uA of each sink, so the CM loop can pull the sink below the top source.
XMIJP cn_p cmc vss vss sg13_hv_nmos w=24u l=4u ng=2        ; 7 uA, 96 um2
XMIJM cn_m cmc vss vss sg13_hv_nmos w=24u l=4u ng=2

.ends
