* merge_garbled_nets.spice    a device line with a net missing
.subckt short a b c d
X0 a b c sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X1 a b c d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
.ends short
