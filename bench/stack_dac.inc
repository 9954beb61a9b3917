* HENMO trim DAC schematic for the stack benches
* Written by circuit/henmo_dac.py
.subckt stack_dac VDD VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR

* binary-weighted 1.54 uA PMOS units, W 8u L 2u, one instance a unit so that each has its own mismatch draw
* 16 um2 a unit keeps the unit current sigma near 1%, and W/L of 4 keeps Vdsat near 0.13 V

* bit 0, 1 unit
XB0_0 CS0 VBD VDD VDD sg13_lv_pmos w=8u l=2u

* bit 1, 2 units
XB1_0 CS1 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB1_1 CS1 VBD VDD VDD sg13_lv_pmos w=8u l=2u

* bit 2, 4 units
XB2_0 CS2 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB2_1 CS2 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB2_2 CS2 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB2_3 CS2 VBD VDD VDD sg13_lv_pmos w=8u l=2u

* bit 3, 8 units
XB3_0 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB3_1 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB3_2 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB3_3 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB3_4 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB3_5 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB3_6 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB3_7 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u

* bit 4, 16 units
XB4_0 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_1 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_2 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_3 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_4 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_5 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_6 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_7 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_8 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_9 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_10 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_11 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_12 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_13 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_14 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB4_15 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u

* bit 5, 32 units
XB5_0 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_1 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_2 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_3 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_4 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_5 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_6 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_7 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_8 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_9 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_10 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_11 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_12 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_13 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_14 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_15 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_16 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_17 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_18 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_19 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_20 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_21 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_22 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_23 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_24 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_25 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_26 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_27 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_28 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_29 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_30 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u
XB5_31 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u

* mid-scale source, 31 units, so code 32 is the null
XMR_0 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_1 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_2 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_3 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_4 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_5 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_6 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_7 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_8 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_9 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_10 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_11 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_12 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_13 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_14 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_15 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_16 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_17 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_18 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_19 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_20 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_21 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_22 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_23 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_24 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_25 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_26 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_27 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_28 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_29 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u
XMR_30 CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u

* dummies of the array, gate, drain and source on VDD
XD_0 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_2 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_3 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_4 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_5 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_6 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_7 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_8 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_9 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_10 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_11 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_12 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_13 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_14 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_15 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_16 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_17 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_18 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_19 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_20 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_21 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_22 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_23 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_24 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_25 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_26 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_27 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_28 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_29 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_30 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_31 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_32 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_33 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_34 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_35 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_36 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_37 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_38 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_39 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_40 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_41 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_42 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_43 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_44 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_45 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_46 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_47 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_48 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_49 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_50 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_51 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
XD_52 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u
.ends stack_dac
