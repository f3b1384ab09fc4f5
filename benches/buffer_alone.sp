* krisetdac output buffer alone: loop gain at 20 pF by double injection, bias from an ideal current
.include ../circuits/buffer_feedback.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib_buf dc 3.125u

* the load node at codes 16 and 255, through the load's own 6 kohm
vload load_pin 0 dc 18.75m
rload load_pin load 6k

xdut vdd vss load fb_buf out ib_buf buffer_amp
xfeedback out fb_div vss buffer_feedback
cload out 0 20p
vprobe fb_buf fb_div dc 0 ac 1
iprobe 0 fb_div dc 0 ac 0

.control
save v(fb_div) v(fb_buf) i(vprobe) v(out)
ac dec 20 10 1g
wrdata buffer_v16.txt v(fb_div) v(fb_buf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
wrdata buffer_i16.txt i(vprobe)

alter vload dc = 0.299
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 1g
wrdata buffer_v255.txt v(fb_div) v(fb_buf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
wrdata buffer_i255.txt i(vprobe)
.endc
