v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist narvik"
template="name=x1"
}
T {narvik_swapped.sym    narvik symbol with INP and INN exchanged} -160 -165 0 0 0.2 0.2 {}
T {A test case: its first two pins are out of the subcircuit's order.} -160 -145 0 0 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 105 -112 0 0 0.2 0.2 {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INN dir=in}
L 4 -120 -80 -100 -80 {}
T {INP} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
L 4 -120 -60 -100 -60 {}
T {INN} -95 -64 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTP dir=out}
L 4 100 -80 120 -80 {}
T {OUTP} 95 -84 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTN dir=out}
L 4 100 -60 120 -60 {}
T {OUTN} 95 -64 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=STATE dir=in}
L 4 -120 20 -100 20 {}
T {STATE} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=STANDBY dir=in}
L 4 -120 40 -100 40 {}
T {STANDBY} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=IBIAS dir=in}
L 4 -120 80 -100 80 {}
T {IBIAS} -95 76 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} -10 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} -10 84 0 0 0.2 0.2 {}
