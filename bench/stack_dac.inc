* HENMO trim DAC for the stack benches
* Written by circuit/henmo_dac.py
.subckt stack_dac VDD VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR

* each bit and the mid-scale source as one device of its units
XB0 CS0 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=1
XB1 CS1 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=2
XB2 CS2 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=4
XB3 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=8
XB4 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=16
XB5 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=32
XMR CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u m=31
.ends stack_dac
