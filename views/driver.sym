v {xschem version=3.4.7 file_version=1.2
* written by python -m shunt_tiles.driver.views.symbol; change the generator, not this file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* subcircuit driver comes from its Hdl21 netlist, driver.spice"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -80 0 -40 0 {}
L 4 80 0 40 0 {}
L 4 0 -60 0 -20 {}
L 4 0 60 0 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -76 -14 0 0 0.2 0.2 {}
T {out} 52 -14 0 0 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@symname} -36 -6 0 0 0.2 0.2 {}
T {@name} 8 -44 0 0 0.2 0.2 {}
