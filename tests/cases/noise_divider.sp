* Noise of a resistor divider by device
R1 in out 1k
R2 out 0 3k
Vin in 0 dc 0 ac 1

.control
set num_threads=1
noise v(out) vin lin 1 1meg 1meg 1
setplot noise1
write noise_divider.raw
.endc
.end
