model_ota: OTA swing, noise and input capacitance for the model
.include $ROOT/benches/ota_fixture.sp

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------
* One side driven alone, with the loops open above 0.1 Hz, so the source
* current is the current into that OTA input.
alter @vinj1p[acmag] = 1
alter @vinj2p[acmag] = 1
ac lin 1 100 100
let cin1 = abs(imag(i(vinj1p)/v(x1p)))/(2*pi*100)
let cin2 = abs(imag(i(vinj2p)/v(x2p)))/(2*pi*100)
echo "cin1_f = $&cin1"
echo "cin2_f = $&cin2"

* ----------------------------------------------------------------------------
* Input-referred noise
* ----------------------------------------------------------------------------
* .noise estimate of the differential input noise, referred through the
* single-sided loop probe. The thermal density is read at 7.9 kHz (index
* 39 of ten points a decade from 1 Hz), because the referred density falls
* again above the loop bandwidth. The 1/f coefficient comes from 10 Hz. The
* model adds both parts and chops them at the clock generator's rate.
noise v(o1p,o1n) vinj1p dec 10 1 100k
setplot noise1
let density1 = inoise_spectrum
let white1 = density1[39]
let low1 = density1[10]
let flicker1 = max(low1^2 - white1^2, 0)*10
echo "white1_vrthz = $&white1"
echo "flicker1_v2 = $&flicker1"
setplot ac1
noise v(o2p,o2n) vinj2p dec 10 1 100k
setplot noise3
let density2 = inoise_spectrum
let white2 = density2[39]
let low2 = density2[10]
let flicker2 = max(low2^2 - white2^2, 0)*10
echo "white2_vrthz = $&white2"
echo "flicker2_v2 = $&flicker2"

* ----------------------------------------------------------------------------
* Output swing
* ----------------------------------------------------------------------------
* The holders force the differential output. The swing is where the
* incremental gain has fallen to a tenth of its value at zero output.
option itl2=200
dc vforce1 -1 1 0.1
let vod1 = v(o1p) - v(o1n)
let vid1 = v(x1p) - v(x1n)
let gain1 = abs(deriv(vod1)/deriv(vid1))
meas dc gain1_zero find gain1 when vod1=0
let tenth1 = 0.1*gain1_zero
meas dc lo1 find vod1 when gain1=$&tenth1 rise=1
meas dc hi1 find vod1 when gain1=$&tenth1 fall=last
let swing1 = min(abs(lo1), abs(hi1))
echo "swing1_v = $&swing1"
dc vforce2 -1 1 0.1
let vod2 = v(o2p) - v(o2n)
let vid2 = v(x2p) - v(x2n)
let gain2 = abs(deriv(vod2)/deriv(vid2))
meas dc gain2_zero find gain2 when vod2=0
let tenth2 = 0.1*gain2_zero
meas dc lo2 find vod2 when gain2=$&tenth2 rise=1
meas dc hi2 find vod2 when gain2=$&tenth2 fall=last
let swing2 = min(abs(lo2), abs(hi2))
echo "swing2_v = $&swing2"

.endc
.end
