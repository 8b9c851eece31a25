coulee-column channel calibrated at the bottom of the range, then the channel bench's steps

.include "$ROOT/benches/slot_timing.spice"

* INPUT LEVEL PER SLOT
Vin in_source 0 PWL(0 0.5 28u 0.5 28.002u 0.5078 32u 0.5078 32.002u 0.5 36u 0.5 36.002u 2.5
+ 40u 2.5 40.002u 0.5 48u 0.5 48.002u 0.5078 52u 0.5078 52.002u 2.5 56u 2.5 56.002u 2.4922
+ 60u 2.4922 60.002u 1.5)
Rin in_source in 10k

.include "$ROOT/benches/channel_run.spice"
.end
