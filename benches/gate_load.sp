* krisetdac source array: capacitance of the gate line vbp that the reference amplifier drives
.param iref=3.125u

vdd vdd 0 {vdd}
vss vss 0 0
vbc vbc 0 0
vref ref 0 0.6

* every source held where its steering switch holds it
vs0 s0 0 0.9
vs1 s1 0 0.9
vs2 s2 0 0.9
vs3 s3 0 0.9
vs4 s4 0 0.9
vs5 s5 0 0.9
vs6 s6 0 0.9
vs7 s7 0 0.9
vs8 s8 0 0.9
vs9 s9 0 0.9
vs10 s10 0 0.9
vs11 s11 0 0.9
vs12 s12 0 0.9
vs13 s13 0 0.9
vs14 s14 0 0.9
vs15 s15 0 0.9
vs16 s16 0 0.9
vs17 s17 0 0.9
vs18 s18 0 0.9

* The gate line is set by a servo that brings the reference column to 16 unit
* currents, as the reference amplifier does. A 1 F capacitor holds the servo's
* output at AC, so the probe's current is the gate line's own.
bservo servo 0 v = {vdd} - 1.0 + 1e7 * (i(vref) - {iref})
rfilter servo servo_held 1g
cfilter servo_held 0 1
vprobe vbp servo_held dc 0 ac 1

xarray vdd vss vbp vbc ref s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 source_array

.control
op
let vbp_v = v(vbp)
let ref_ua = 1e6 * i(vref)
print vbp_v ref_ua
ac lin 1 100k 100k
let vbp_cap_pf = 1e12 * abs(imag(i(vprobe))) / (2 * pi * 100e3)
print vbp_cap_pf
.endc
