* NENLAD model bench, whole-macro noise
* ----------------------------------------------------------------------------
* noise_macro.spice  IOUT1 current noise of the loaded macro
* ----------------------------------------------------------------------------
* Included after the corner's header and cells, with vdd_v set.

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
VSUP SUP 0  DC {vdd_v} AC 1
RSUP SUP VDD 10
RPD  PD  0   10k

* Macro and loads
XDUT VDD 0 PD IOUT1 IOUT2 IOUT3 IOUT4 nenlad
VS1 LD1 IOUT1 0
VS2 LD2 IOUT2 0
VS3 LD3 IOUT3 0
VS4 LD4 IOUT4 0
XL1 VDD 0 LD1 nenlad_load
XL2 VDD 0 LD2 nenlad_load
XL3 VDD 0 LD3 nenlad_load
XL4 VDD 0 LD4 nenlad_load

* Noiseless current sense, 1 V per A
H1 SENSE 0 VS1 1

.control
set wr_singlescale
set wr_vecnames

* Settled state from a transient
* .noise linearises about the DC operating point, so the operating point is
* checked against the end of a transient started from zero (uic).
tran 100n 250u uic
meas tran settled avg i(VS1) from=230u to=250u
set settled = "$&settled"
op
let sense_current = i(VS1)
let op_error_pct = 100*abs(sense_current - $settled)/$settled
print sense_current
print op_error_pct

noise v(SENSE) VSUP dec 20 1 100k
print onoise_total
setplot noise1
wrdata noise_macro.txt onoise_spectrum
.endc
