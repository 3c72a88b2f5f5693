* Written by python3 -m placo.combiner_design --zm 50 --cd 0.6825 --reference
* design values of the combiner netlist written with the same arguments

.param zm_design = 50
.param z0_design = 70.71067811865476
.param bc_design = 0.00866025403784439
.param cd_design = 6.825e-13

.csparam zm_design = {zm_design}
.csparam z0_design = {z0_design}
.csparam bc_design = {bc_design}
.csparam cd_design = {cd_design}
