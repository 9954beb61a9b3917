* Written by make cards from the model bench of signoff/henmo.toml; do not edit
* HENMO model card, fitted at tt
.model henmo_fit henmo_mixer
+ im=0.00101818 vm=0.161668 fp=5.08121e+09 vs=0.224425 xgm=0.842985
+ rl=951.268 rcm=1058.69 cl=2.8908e-13 idc=0.000304226 iq=0.000458387
+ lsb=0.00149178 vos=9.56925e-05
+ cin=1.11118e-13 gin=0.0002715 riref=15382.8
+ cft=4.2499e-18 inoise=6.88026e-22 tau=4.28176e-08
