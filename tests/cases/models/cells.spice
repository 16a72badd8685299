* --------------------------------------------------------------------------
* cells.spice   cell netlist with nested subcircuits
* --------------------------------------------------------------------------

.subckt cell_top A Y VGND VPWR
X0 Y A VGND VGND dev_fet w=420000u l=150000u
X1 A Y cell_inner
.ends

.subckt cell_inner P Q
M0 P Q 0 0 dev_mos w = 1u l = 0.15u
D0 P Q dev_diode
X0 P Q cell_leaf
.ends

.subckt cell_leaf P Q
X0 P Q P Q dev_pfet w=1e+06u l=150000u
.ends

.subckt cell_garbled A Y
X0 dev_fet
.ends
