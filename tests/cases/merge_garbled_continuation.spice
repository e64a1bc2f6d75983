* merge_garbled_continuation.spice    parameters on a continuation line
.subckt folded a b c d
X0 a b c d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u
+ w=0.5u l=0.45u pre_layout=0
X1 a b c d sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
.ends folded
