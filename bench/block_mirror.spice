* NENLAD mirror block bench
* ----------------------------------------------------------------------------
* block_mirror.spice  Mirror ratio and output conductance
* ----------------------------------------------------------------------------

.include circuit/nenlad_sinks.spice

* Supply and input
* The input current steps through the span that the corners give ISUM
* (0.5, 1 and 3 uA), and the copy drives the sinks' reference stack.
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPDB PDB VDD 10k
RPDG PDG 0 10k
RPDN PDN 0 10k
IIN ISUM 0 PWL(0 0 10u 0.5u 300u 0.5u 310u 1u 600u 1u 610u 3u 900u 3u)
XMIRROR VDD 0 PDB PDG ISUM IREF nenlad_mirror
VREF IREF REFS 0
XSINKS 0 PDN REFS O1 O2 O3 O4 nenlad_sinks
RO1 O1 VDD 1meg
RO2 O2 VDD 1meg
RO3 O3 VDD 1meg
RO4 O4 VDD 1meg

* Output conductance from a second copy whose output is held 0.5 V lower
IIN2 ISUM2 0 PWL(0 0 10u 0.5u 300u 0.5u 310u 1u 600u 1u 610u 3u 900u 3u)
XMIRROR2 VDD 0 PDB PDG ISUM2 IREF2 nenlad_mirror
BLOW IREF2 0 V = v(REFS) - 0.5

.save i(VREF) i(BLOW) v(REFS) v(ISUM) v(VDD)
.tran 1u 900u

.control
run

* Ratio at each input current
meas tran copy_low avg i(VREF) from=280u to=300u
meas tran copy_mid avg i(VREF) from=580u to=600u
meas tran copy_high avg i(VREF) from=880u to=900u
let ratio_error_pct = 100*(copy_low/0.5e-6 - 1)
print ratio_error_pct
let ratio_error_pct = 100*(copy_mid/1e-6 - 1)
print ratio_error_pct
let ratio_error_pct = 100*(copy_high/3e-6 - 1)
print ratio_error_pct

* Output conductance at 1 uA, over the 0.5 V step
meas tran low_mid avg i(BLOW) from=580u to=600u
let gout_ns = 1e9*abs(low_mid - copy_mid)/0.5
print gout_ns

* Drop from VDD to ISUM, across the input stack and the peak-drain cascode
meas tran isum_v find v(ISUM) at=600u
meas tran vdd_v find v(VDD) at=600u
let input_drop_v = vdd_v - isum_v
print input_drop_v
.endc
.end
