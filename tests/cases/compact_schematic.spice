* two halves of a small PMOS stage and one MIM capacitor

.subckt pair VDD OUT IN
xleft VDD OUT IN half
xright VDD OUT IN half
XC OUT VDD cap_cmim w=5e-6 l=5e-6 m=1
.ends

.subckt half VDD OUT IN
XM1 mid IN VDD VDD sg13_lv_pmos w=2u l=1u ng=2 m=1
XM2 OUT IN mid VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
