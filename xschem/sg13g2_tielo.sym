v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* sg13g2_tielo.sym   Symbol for the kit tie-low cell
* ============================================================================
}
G {}
K {type=primitive
format="@name @@L_LO @VDD @VSS @prefix\\\\tielo"
template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "
extra="VDD VSS prefix"
}
V {}
S {}
E {}
L 4 -30 -20 30 -20 {}
L 4 -30 20 30 20 {}
L 4 -30 -20 -30 20 {}
L 4 30 -20 30 20 {}
L 4 30 0 50 0 {}
B 5 47.5 -2.5 52.5 2.5 {name=L_LO dir=out }
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 35 -32 0 0 0.2 0.2 {}
T {L_LO} 25 -4 0 1 0.2 0.2 {}
