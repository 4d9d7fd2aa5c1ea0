model_caps: capacitances of the first integrator's array
* ============================================================================
* model_caps.sp    Capacitances of caparray1 at the corner
* ============================================================================
* Every plate sits at 0.5 V through its own zero-volt source, so each source
* current reads the charge that one plate takes from an AC drive on another.

vmid    mid     0     0.5

* ----------------------------------------------------------------------------
* Plates, side a then side b
* ----------------------------------------------------------------------------
vsta    sta     mid   dc 0 ac 0
vsba    sba     mid   dc 0 ac 0
vita    ita     mid   dc 0 ac 0
viba    iba     mid   dc 0 ac 0
vgta    gta     mid   dc 0 ac 0
vgba    gba     mid   dc 0 ac 0
vstb    stb     mid   dc 0 ac 0
vsbb    sbb     mid   dc 0 ac 0
vitb    itb     mid   dc 0 ac 0
vibb    ibb     mid   dc 0 ac 0
vgtb    gtb     mid   dc 0 ac 0
vgbb    gbb     mid   dc 0 ac 0

xarray  sta sba stb sbb ita iba itb ibb gta gba gtb gbb 0  caparray1

.control
set num_threads=1
let w = 2*pi*1k

* Bottom plates driven in turn, currents read at the top plates
alter @vsba[acmag] = 1
alter @vsbb[acmag] = 1
ac lin 1 1k 1k
let cs1 = 0.5*(abs(imag(i(vsta))) + abs(imag(i(vstb))))/w
echo "cs1_f = $&cs1"
alter @vsba[acmag] = 0
alter @vsbb[acmag] = 0
alter @viba[acmag] = 1
alter @vibb[acmag] = 1
ac lin 1 1k 1k
let ci1 = 0.5*(abs(imag(i(vita))) + abs(imag(i(vitb))))/w
echo "ci1_f = $&ci1"
alter @viba[acmag] = 0
alter @vibb[acmag] = 0
alter @vgba[acmag] = 1
alter @vgbb[acmag] = 1
ac lin 1 1k 1k
let cg = 0.5*(abs(imag(i(vgta))) + abs(imag(i(vgtb))))/w
echo "cg_f = $&cg"
alter @vgba[acmag] = 0
alter @vgbb[acmag] = 0

* Virtual-ground plates driven, less what Ci1 itself takes
alter @vita[acmag] = 1
alter @vitb[acmag] = 1
ac lin 1 1k 1k
let cvg = 0.5*(abs(imag(i(vita))) + abs(imag(i(vitb))))/w - ac2.ci1
echo "cvg_f = $&cvg"
.endc
.end
