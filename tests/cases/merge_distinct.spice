* merge_distinct.spice    fingers that differ in one net, size, model or side
.subckt distinct a b c d e
X0 a b c d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X1 a b e d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X2 a e c d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X3 a b c e sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X4 a b c d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.9u pre_layout=0
X5 a b c d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=1u l=0.45u pre_layout=0
X6 a b c d sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X7 a b c d sg13_hv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X8 c b a d sg13_hv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
.ends distinct
