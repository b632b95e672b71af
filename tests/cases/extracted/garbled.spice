.subckt broken a g vss
X0 a g vss sg13_lv_nmos w=1u l=1u
.ends broken
