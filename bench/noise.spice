* NENLAD output noise bench
* ----------------------------------------------------------------------------
* noise.spice  Output current noise, 1 Hz to 100 kHz
* ----------------------------------------------------------------------------

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
VSUP SUP 0 DC {vdd} AC 1
RSUP SUP VDD 10
RPD PD 0 10k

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

* DC iterations
* At slow, 2.0 V and -40 C the PD buffer's bias stack runs at femtoamps, and
* the operating point of the extracted macro needs 600 to 1000 Newton
* iterations. After the default 100, ngspice's fallbacks settled the sinks in
* a false state.
.option itl1=1000

* Noiseless current sense, 1 V per uA
H1 N1 0 VS1 1e6
H4 N4 0 VS4 1e6

.control

* Settled state from a transient
* .noise linearises about the operating point, which is compared with the
* end of a transient started from zero (uic) so that a wrong operating
* point fails the run.
tran 1u 250u uic
meas tran tran1 avg i(VS1) from=230u to=250u
set settled = "$&tran1"
op
let op_error_pct = 100*abs(i(VS1) - $settled)/$settled
print op_error_pct

* IOUT1 and IOUT4
noise v(N1) VSUP dec 20 1 100k
let inoise_na = 1e3*onoise_total
print inoise_na
noise v(N4) VSUP dec 20 1 100k
let inoise_na = 1e3*onoise_total
print inoise_na
.endc
.end
