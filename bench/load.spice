* ----------------------------------------------------------------------------
* load.spice  Next-stage load of one output
* ----------------------------------------------------------------------------

* PMOS diode of a typical bias-mirror input, with its wire
.subckt nenlad_load VDD VSS OUT
XMLOAD OUT OUT VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCWIRE OUT VSS cparasitic c=100f
.ends nenlad_load
