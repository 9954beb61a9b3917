* Written by make cards from the model bench of signoff/henmo.toml; do not edit
* HENMO model card, fitted at ff_hot
.model henmo_fit henmo_mixer
+ im=0.00101348 vm=0.172762 fp=4.92658e+09 vs=0.242663 xgm=0.828944
+ rl=866.417 rcm=965.041 cl=2.99077e-13 idc=0.000301863 iq=0.000520567
+ lsb=0.00143478 vos=8.34991e-05
+ cin=1.10639e-13 gin=0.000281567 riref=11098.5
+ cft=7.51812e-18 inoise=7.8301e-22 tau=4.10183e-08
