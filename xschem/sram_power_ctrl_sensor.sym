v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_power_ctrl_sensor.sym: rail sensor, trips near half of vdd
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
L 4 -40 -30 30 0 {}
L 4 -40 30 30 0 {}
A 4 35 0 5 0 360 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -17 {}
L 4 0 17 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@name} -35 -50 0 0 0.2 0.2 {}
T {sense} -36 -5 0 0 0.12 0.12 {}
