v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_se_delay_pass.sym: transmission gate of one delay tap
* =============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=tap dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=s dir=in}
B 5 17.5 47.5 22.5 52.5 {name=s_n dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=mo dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vvp dir=inout}
B 5 17.5 -52.5 22.5 -47.5 {name=vss dir=inout}
T {TG} -12 -8 0 0 0.2 0.2 {}
T {s} -25 17 0 0 0.12 0.12 {}
T {s_n} 8 17 0 0 0.12 0.12 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
