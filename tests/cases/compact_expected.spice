* pair, extracted by Magic with capacitance, parallel transistors merged into fingers
.subckt pair VDD OUT IN
X1 OUT IN xright_mid VDD sg13_lv_pmos ad=150f pd=1.1u as=150f ps=1.1u w=0.5u l=1u pre_layout=0
X2 OUT IN xright_mid VDD sg13_lv_pmos ad=250f pd=1.5u as=250f ps=1.5u w=1u l=1u pre_layout=0
XC OUT VDD cap_cmim l=5u w=5u
xleft_XM1 xleft_mid IN VDD VDD sg13_lv_pmos ad=300f pd=2.6u as=800f ps=5.6u w=2u l=1u pre_layout=0 ng=2
xleft_XM2 OUT IN xleft_mid VDD sg13_lv_pmos ad=350f pd=2.5u as=250f ps=1.5u w=1u l=1u pre_layout=0
xright_XM1 xright_mid IN VDD VDD sg13_lv_pmos ad=400f pd=2.8u as=600f ps=5.2u w=2u l=1u pre_layout=0 ng=2
C1 IN OUT 1.5f
C2 OUT a_100_n20 0.3f
C3 VDD xleft_mid 0.2f
Rfloat1 a_100_n20 0 1e15
.ends pair
