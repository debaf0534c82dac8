Crusa common-mode sense linearity
.include $ROOT/circuit/crusa_ota.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* References from the bias block, buffer off
xbias 0 vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda 0 vddd 0 crusa_bias

* Outputs at vcm + c + d and vcm + c - d
vd dd 0 dc 0
vc cc 0 dc 0
bfp fbp 0 v = v(vcm) + v(cc) + v(dd)
bfn fbn 0 v = v(vcm) + v(cc) - v(dd)

* Hold the sense output near its level in the loop and read its current
* In the amplifier cmfb sits about one tail-unit gate voltage below vdda, as vbp does.
bref ref 0 v = v(vbp)
vout cmfb ref dc 0

* Common-mode sense alone
xsense fbp fbn vcm cmfb vbp vdda 0 crusa_cmsense

.control
save vout#branch

* Sweep d from 0 to 260 mV at three common-mode offsets
dc vd 0 0.26 0.01 vc -0.005 0.005 0.005
let iout = vout#branch
let n = length(iout)/3
let last = n - 1
let im = iout[0, last]
let i0 = iout[n, n + last]
let ip = iout[2*n, 2*n + last]

* Refer the change of the output at each d to the common-mode input
* The error is the common-mode shift that brings the output back to its value at d = 0,
* through the gain at that d, so a pair that saturates shows as a large error.
let gain = (ip - im)/0.01
let err = (i0 - i0[0])/gain
let cm_gain_ns = 1e9*gain[0]
let ratio = gain/gain[0]
let cm_gain_min_pct = 100*vecmin(ratio)
let cm_error_mv = 1000*vecmax(abs(err))
let cm_offset_mv = -1000*i0[0]/gain[0]
print cm_gain_ns cm_gain_min_pct cm_offset_mv cm_error_mv
.endc
.end
