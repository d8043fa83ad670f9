* NENLAD model bench, sink noise
* ----------------------------------------------------------------------------
* noise_sinks.spice  IOUT1 current noise of nenlad_sinks
* ----------------------------------------------------------------------------
* Included after the corner's header and cells, with iref_a and vout_v set.

* Noiseless reference current and PD level
IREF 0   IREF DC {iref_a} AC 1
VPDN PDN 0    DC 0

* Outputs held at the load level, IOUT1 sensed
VOUT   HOLD 0     DC {vout_v}
VSENSE HOLD IOUT1 0

XSINKS 0 PDN IREF IOUT1 HOLD HOLD HOLD nenlad_sinks

* Noiseless current sense, 1 V per A
HSENSE SENSE 0 VSENSE 1

.control
set wr_singlescale
set wr_vecnames
op
let sense_current = i(VSENSE)
print sense_current
noise v(SENSE) IREF dec 20 1 100k
print onoise_total
setplot noise1
wrdata noise_sinks.txt onoise_spectrum
.endc
