HENMO noise with the quad held
.include bench/stimulus.inc
.include bench/tone.inc
.include bench/stack.inc

* input network and pair from the pins, the quad gates forced
XBIAS vdd 0 iref en rfp rfn lop lon rfpg rfng lopg_bias long_bias vbn vbp vbd dref henmo_bias
VFLP lopg 0 0.9
VFLN long 0 0.9

* IF holds, open until the RF runs
* The holds sit at the IF operating point, so closing them moves no bias.
VHP ifp_h 0 0.9
VHN ifn_h 0 0.9
RHP ifp ifp_h 1e12
RHN ifn ifn_h 1e12
HSC isc 0 POLY(2) VHP VHN 0 1 -1

* differential test current for the IF impedance
ITP ifn ifp DC 0 AC 0

.csparam hold={vlo}
.csparam flo={flo}
.csparam frf={frf}
.control

* read VLO from the bias block
op
let vlo_bias = v(lopg_bias)
let high = vlo_bias + hold/2
let low = vlo_bias - hold/2
set high = "$&high"
set low = "$&low"
let f_image = 2*flo - frf
let f_if = frf - flo
set f_image = "$&f_image"
set f_if = "$&f_if"
set frf = "$&frf"
echo "frf = $frf" > noise.txt
echo "fimage = $f_image" >> noise.txt
echo "fif = $f_if" >> noise.txt

* LOPG held high
alter vflp dc = $high
alter vfln dc = $low
op
let level_p = v(ifp)
let level_n = v(ifn)
alter vhp dc = $&level_p
alter vhn dc = $&level_n

* RF side at both sidebands, current into the held IF nodes
alter rhp = 1m
alter rhn = 1m
noise v(isc) vrfp lin 1 $frf $frf 1
print all > noise_high_rf.txt
noise v(isc) vrfp lin 1 $f_image $f_image 1
print all > noise_high_image.txt

* IF side at the IF, with the holds open
alter rhp = 1e12
alter rhn = 1e12
noise v(ifp,ifn) vrfp lin 1 $f_if $f_if 1
print all > noise_high_if.txt
alter itp ac = 1
ac lin 1 $f_if $f_if
let z_high = mag(v(ifp)-v(ifn))
echo "z_high = $&z_high" >> noise.txt
alter itp ac = 0

* LONG held high
alter vflp dc = $low
alter vfln dc = $high
op
let level_p = v(ifp)
let level_n = v(ifn)
alter vhp dc = $&level_p
alter vhn dc = $&level_n
alter rhp = 1m
alter rhn = 1m
noise v(isc) vrfp lin 1 $frf $frf 1
print all > noise_low_rf.txt
noise v(isc) vrfp lin 1 $f_image $f_image 1
print all > noise_low_image.txt
alter rhp = 1e12
alter rhn = 1e12
noise v(ifp,ifn) vrfp lin 1 $f_if $f_if 1
print all > noise_low_if.txt
alter itp ac = 1
ac lin 1 $f_if $f_if
let z_low = mag(v(ifp)-v(ifn))
echo "z_low = $&z_low" >> noise.txt
.endc
.end
