v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_se_delay_select.sym: trim code decode, NOR2 and inverter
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
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=a dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=b dir=in}
B 5 -22.5 -52.5 -17.5 -47.5 {name=s dir=out}
B 5 17.5 -52.5 22.5 -47.5 {name=s_n dir=out}
B 5 -22.5 47.5 -17.5 52.5 {name=vvp dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
T {NOR} -15 -8 0 0 0.2 0.2 {}
T {a} -37 -17 0 0 0.12 0.12 {}
T {b} -37 3 0 0 0.12 0.12 {}
T {s} -25 -28 0 0 0.12 0.12 {}
T {s_n} 8 -28 0 0 0.12 0.12 {}
T {@name} 45 -20 0 0 0.2 0.2 {}
