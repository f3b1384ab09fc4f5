* krisetdac output buffer offset: the gain-of-2 buffer at two input levels

vdd vdd 0 {vdd}
vss vss 0 0
* vbp of the bias_loop bench at tt without mismatch
vbp vbp 0 0.64525

* ib_buf from the replica, as in the DAC
xreplica vdd vss vbp ib_buf replica_bias
xbuffer vdd vss inp fb vout ib_buf buffer_amp
xfeedback vout fb vss buffer_feedback

* load node at codes 43 and 213, inside the range where the output stage is saturated
vin inp 0 0.05

.control
save v(inp) v(fb) v(vout)
op
wrdata buffer_low.txt v(inp) v(fb) v(vout)
alter vin dc = 0.25
op
wrdata buffer_high.txt v(inp) v(fb) v(vout)
.endc
.end
