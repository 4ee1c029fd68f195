v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 250 -80 250 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=G dir=inout}
L 4 -100 50 -80 50 {}
T {G} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=FB dir=inout}
L 4 -100 70 -80 70 {}
T {FB} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VHR dir=inout}
L 4 -100 90 -80 90 {}
T {VHR} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VLR dir=inout}
L 4 -100 110 -80 110 {}
T {VLR} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=TRIM5 dir=inout}
L 4 -100 130 -80 130 {}
T {TRIM5} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=TRIM4 dir=inout}
L 4 -100 150 -80 150 {}
T {TRIM4} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=TRIM3 dir=inout}
L 4 -100 170 -80 170 {}
T {TRIM3} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=TRIM2 dir=inout}
L 4 -100 190 -80 190 {}
T {TRIM2} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=TRIM1 dir=inout}
L 4 -100 210 -80 210 {}
T {TRIM1} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=TRIM0 dir=inout}
L 4 -100 230 -80 230 {}
T {TRIM0} -75 224 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=IBV dir=inout}
L 4 80 10 100 10 {}
T {IBV} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=IBR dir=inout}
L 4 80 30 100 30 {}
T {IBR} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=IBC dir=inout}
L 4 80 50 100 50 {}
T {IBC} 75 44 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=IBO dir=inout}
L 4 80 90 100 90 {}
T {IBO} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=VBP dir=inout}
L 4 80 110 100 110 {}
T {VBP} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=PD dir=inout}
L 4 80 130 100 130 {}
T {PD} 75 124 0 1 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} -30 -50 0 0 0.25 0.25 {}
