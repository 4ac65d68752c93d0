v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_strobes_nand.sym: NAND2 ahead of the write and sense launches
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
L 4 -40 -30 -40 30 {}
L 4 -40 -30 0 -30 {}
L 4 -40 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 0 360 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vvp dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {a} -35 -27 0 0 0.15 0.15 {}
T {b} -35 13 0 0 0.15 0.15 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
