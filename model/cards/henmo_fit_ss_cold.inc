* Written by make cards from the model bench of signoff/henmo.toml; do not edit
* HENMO model card, fitted at ss_cold
.model henmo_fit henmo_mixer
+ im=0.00107835 vm=0.149482 fp=5.35489e+09 vs=0.206658 xgm=0.783897
+ rl=1043.17 rcm=1152.02 cl=2.4198e-13 idc=0.000322244 iq=0.000400031
+ lsb=0.00159077 vos=0.000116056
+ cin=1.14447e-13 gin=0.000266636 riref=21085.9
+ cft=2.86859e-18 inoise=5.62604e-22 tau=4.62315e-08
