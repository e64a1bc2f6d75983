* merge_array.spice    fingers of one array, mirrored edge fingers and dummies
.subckt array drain gate source body
X0 drain gate source body sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X1 source gate drain body sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X2 drain gate source body sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X3 source gate drain body sg13_hv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X4 drain gate source body sg13_hv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X5 body body body body sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X6 body body body body sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
Cw0 drain source 1.5e-15
Cw1 gate body 2.25e-15
.ends array
