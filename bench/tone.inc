* HENMO RF tone

* vrf is the open-circuit differential peak, 50 ohm a side
VRFP rfp_s 0 SIN(0 {vrf/2} {frf}) AC 1
VRFN rfn_s 0 SIN(0 {-vrf/2} {frf})
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50
