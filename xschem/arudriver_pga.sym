v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=U1 spiceprefix=X"
spice_sym_def="tcleval(* ARUDRIVER_PGA AND ITS LEAF CELLS
.include [set ::arudriver_spice [file normalize [file dirname [abs_sym_path arudriver_pga.sym]]/../spice]]/aru_bias.spice
.include $::arudriver_spice/aru_fold.spice
.include $::arudriver_spice/aru_classab.spice
.include $::arudriver_spice/aru_cmfb.spice
.include $::arudriver_spice/aru_gain.spice
.include $::arudriver_spice/aru_ctrl.spice
.include $::arudriver_spice/arudriver.spice
[read_data_nonewline $::arudriver_spice/arudriver_pga.spice]
)"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ainp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ainm dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=voutp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=voutm dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vref dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=pd dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=lp dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=g0 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=g1 dir=in}
B 5 17.5 -122.5 22.5 -117.5 {name=vddd dir=inout}
T {ainp} -95 -84 0 0 0.2 0.2 {}
T {ainm} -95 -64 0 0 0.2 0.2 {}
T {vref} -95 -24 0 0 0.2 0.2 {}
T {pd} -95 16 0 0 0.2 0.2 {}
T {lp} -95 36 0 0 0.2 0.2 {}
T {g0} -95 56 0 0 0.2 0.2 {}
T {g1} -95 76 0 0 0.2 0.2 {}
T {voutp} 95 -26 0 1 0.2 0.2 {}
T {voutm} 95 14 0 1 0.2 0.2 {}
T {vdd} -30 -96 0 0 0.2 0.2 {}
T {vddd} 10 -96 0 0 0.2 0.2 {}
T {vss} -10 84 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 105 -115 0 0 0.2 0.2 {}
