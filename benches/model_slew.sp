model_slew: OTA output current at full input imbalance, for the model's slew
* ============================================================================
* model_slew.sp    Largest differential output current of the OTA
* ============================================================================
* The slew rate is this current over the ph2 load, which the model's
* testbench works out from the measured capacitors. The outputs are held
* at VCM by sources that read the current, and cmc is held where the
* outputs take no common current at zero input, as the switched-capacitor
* CMFB holds it through a slew.

* ============================================================================
* Supply, bias and clocks
* ============================================================================
vdda    vdda    0       {vdd}
* Bias current, 50 nA into the pin with 100 MOhm across it
iref    0       ibias   50n
rref    ibias   0       100meg
xbias   ibias pb pc nb nc vcmi vdda 0  bias

* ============================================================================
* OTA with its outputs held at VCM
* ============================================================================
xota    inp inn outp outn cmc pb pc nb nc vdda vdda 0  ota
vop     outp    0       0.5
von     outn    0       0.5
vcmc    cmc     0       0.3
* Wells at VCMI plus and minus half the differential input
vdif    dif     0       0
binp    inp     0       v = v(vcmi) + 0.5*v(dif)
binn    inn     0       v = v(vcmi) - 0.5*v(dif)

* ============================================================================
* Wire-load estimate of the integrator benches, measured at the corner
* ============================================================================
xcw     wl      0       sky130_fd_pr__cap_mim_m3_1  w=8.51   l=8.51
vcw     wl      0       dc 0 ac 1

.control
set num_threads=1

* cmc where the two outputs together take no current at zero input
dc vcmc 0 0.9 0.01
let icm = i(vop) + i(von)
meas dc cmc0 find v(cmc) when icm=0
alter vcmc = $&cmc0
echo "cmc0_v = $&cmc0"

* Differential output current, wells 0.4 V apart each way
dc vdif -0.4 0.4 0.4
let idif = i(vop) - i(von)
let ineg = abs(idif[0])
let ipos = abs(idif[2])
let imax = min(ineg, ipos)
echo "imax_a = $&imax"

ac lin 1 100 100
let cw = abs(imag(i(vcw)))/(2*pi*100)
echo "cw_f = $&cw"
.endc
.end
