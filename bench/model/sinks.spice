* NENLAD model bench, sink block and output load
* ----------------------------------------------------------------------------
* sinks.spice  nenlad_sinks over reference current and output voltage
* ----------------------------------------------------------------------------
* Included after the corner's header and cells.

.include bench/load.spice

* Reference and outputs
VPDN PDN  0 DC 0
IREF 0    IREFS DC 1u
VIN  IREFS IREF 0
VOUT OUT  0 DC 1.5
VS1  OUT  IOUT1 0
VS2  OUT  IOUT2 0
VS3  OUT  IOUT3 0
VS4  OUT  IOUT4 0

XSINKS 0 PDN IREF IOUT1 IOUT2 IOUT3 IOUT4 nenlad_sinks

* Next-stage load alone
VDDL VDDL 0 DC {supply_v}
ILD  LDS  0 DC 1u
VLD  LD   LDS 0
XLOAD VDDL 0 LD nenlad_load

.control
set wr_singlescale
set wr_vecnames

* Output voltage inner, reference current outer
dc VOUT 0.3 3.7 0.05 IREF 0.3u 3u 0.1u
wrdata sinks.txt i(VIN) v(IREF) i(VS1) i(VS2) i(VS3) i(VS4)

* Load drop over its current
dc ILD 0.2u 3.2u 0.05u
wrdata load.txt i(VLD) v(LD)
.endc
