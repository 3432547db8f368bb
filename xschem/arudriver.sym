v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=U1 spiceprefix=X"
spice_sym_def="tcleval(* ARUDRIVER AND ITS LEAF CELLS
.include [set ::arudriver_spice [file normalize [file dirname [abs_sym_path arudriver.sym]]/../spice]]/aru_bias.spice
.include $::arudriver_spice/aru_fold.spice
.include $::arudriver_spice/aru_classab.spice
.include $::arudriver_spice/aru_cmfb.spice
[read_data_nonewline $::arudriver_spice/arudriver.spice]
)"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 20 -100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vinp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vinm dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=voutp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=voutm dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vref dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=lp dir=in}
T {vinp} -95 -66 0 0 0.2 0.2 {}
T {vinm} -95 -46 0 0 0.2 0.2 {}
T {voutp} 95 -26 0 1 0.2 0.2 {}
T {voutm} 95 14 0 1 0.2 0.2 {}
T {vref} -95 14 0 0 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vss} -10 64 0 0 0.2 0.2 {}
T {pd} -95 34 0 0 0.2 0.2 {}
T {lp} -95 54 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
