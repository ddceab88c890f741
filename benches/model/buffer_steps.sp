hulda-dac buffer alone over a chain of frames, each stepping its input from one level to another
.include $ROOT/design/hulda_bias.spice
.include $ROOT/design/hulda_buf.spice

* CH meets the nodes through the hold switch within a few ns, against the buffer's 17 to 33 ns of settling
* area, so the input steps straight from a source. The frames are words long, as the audio band sees them.
vavdd avdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 50
vin in 0 pwl($FRAMES)

xbias ibias pd avdd 0 hulda_bias
xbuf in vout vout ibias pd avdd 0 hulda_buf
cload vout 0 10p
rload vout 0 20k

* a 1 ns step reads each frame's area within 1.7 uV rms of frame average of a 0.5 ns step, in half the time
.control
set num_threads=1
tran 1n $STOP
linearize v(vout) v(in)
wrdata buffer_steps_wave.txt v(vout) v(in)
.endc
.end
