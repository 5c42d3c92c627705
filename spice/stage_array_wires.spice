* ==============================================================================
* stage_array_wires.spice  estimated wire loads of the schematic array
* ==============================================================================

* Schematic simulations instantiate stage_array_wired where they would place
* stage_array. Loads on inner nets name them by instance path (xarray.N1P),
* which ngspice resolves after flattening. The drawn array is extracted instead.
.subckt stage_array_wired LIP LIN N0P N0N DP DN DPP DPN
+ TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N TAP9P TAP9N TAP10P TAP10N TAP11P TAP11N
+ TAP12P TAP12N TAP13P TAP13N TAP14P TAP14N TAP15P TAP15N TAP16P TAP16N TAP17P TAP17N
+ RING_OE RING_OEB VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS
xarray LIP LIN N0P N0N DP DN DPP DPN
+ TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N TAP9P TAP9N TAP10P TAP10N TAP11P TAP11N
+ TAP12P TAP12N TAP13P TAP13N TAP14P TAP14N TAP15P TAP15N TAP16P TAP16N TAP17P TAP17N
+ RING_OE RING_OEB VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS
+ stage_array

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Estimates made before the array was drawn.
cwN0P   N0P           VSS 5f
cwN0N   N0N           VSS 5f
cwN1P   xarray.N1P    VSS 5f
cwN1N   xarray.N1N    VSS 5f
cwN2P   xarray.N2P    VSS 5f
cwN2N   xarray.N2N    VSS 5f
cwN3P   xarray.N3P    VSS 5f
cwN3N   xarray.N3N    VSS 5f
cwN4P   xarray.N4P    VSS 5f
cwN4N   xarray.N4N    VSS 5f
cwN5P   xarray.N5P    VSS 5f
cwN5N   xarray.N5N    VSS 5f
cwN6P   xarray.N6P    VSS 5f
cwN6N   xarray.N6N    VSS 5f
cwN7P   xarray.N7P    VSS 5f
cwN7N   xarray.N7N    VSS 5f
cwN8P   xarray.N8P    VSS 5f
cwN8N   xarray.N8N    VSS 5f
cwN9P   xarray.N9P    VSS 5f
cwN9N   xarray.N9N    VSS 5f
cwN10P  xarray.N10P   VSS 5f
cwN10N  xarray.N10N   VSS 5f
cwN11P  xarray.N11P   VSS 5f
cwN11N  xarray.N11N   VSS 5f
cwN12P  xarray.N12P   VSS 5f
cwN12N  xarray.N12N   VSS 5f
cwN13P  xarray.N13P   VSS 5f
cwN13N  xarray.N13N   VSS 5f
cwN14P  xarray.N14P   VSS 5f
cwN14N  xarray.N14N   VSS 5f
cwN15P  xarray.N15P   VSS 5f
cwN15N  xarray.N15N   VSS 5f
cwN16P  xarray.N16P   VSS 5f
cwN16N  xarray.N16N   VSS 5f
cwN17P  xarray.N17P   VSS 5f
cwN17N  xarray.N17N   VSS 5f
cwEDP   xarray.EDP    VSS 5f
cwEDN   xarray.EDN    VSS 5f
cwEBP   xarray.EBP    VSS 5f
cwEBN   xarray.EBN    VSS 5f
cwDP    DP            VSS 5f
cwDN    DN            VSS 5f
cwBP    xarray.BP     VSS 5f
cwBN    xarray.BN     VSS 5f
cwDPP   DPP           VSS 5f
cwDPN   DPN           VSS 5f
cwe1p   xarray.e1p    VSS 5f
cwe1n   xarray.e1n    VSS 5f
cwe2p   xarray.e2p    VSS 5f
cwe2n   xarray.e2n    VSS 5f

* tap runs to the combiner
ct0P    TAP0P         VSS 3f
ct0N    TAP0N         VSS 3f
ct1P    TAP1P         VSS 3f
ct1N    TAP1N         VSS 3f
ct2P    TAP2P         VSS 3f
ct2N    TAP2N         VSS 3f
ct3P    TAP3P         VSS 3f
ct3N    TAP3N         VSS 3f
ct4P    TAP4P         VSS 3f
ct4N    TAP4N         VSS 3f
ct5P    TAP5P         VSS 3f
ct5N    TAP5N         VSS 3f
ct6P    TAP6P         VSS 3f
ct6N    TAP6N         VSS 3f
ct7P    TAP7P         VSS 3f
ct7N    TAP7N         VSS 3f
ct8P    TAP8P         VSS 3f
ct8N    TAP8N         VSS 3f
ct9P    TAP9P         VSS 3f
ct9N    TAP9N         VSS 3f
ct10P   TAP10P        VSS 3f
ct10N   TAP10N        VSS 3f
ct11P   TAP11P        VSS 3f
ct11N   TAP11N        VSS 3f
ct12P   TAP12P        VSS 3f
ct12N   TAP12N        VSS 3f
ct13P   TAP13P        VSS 3f
ct13N   TAP13N        VSS 3f
ct14P   TAP14P        VSS 3f
ct14N   TAP14N        VSS 3f
ct15P   TAP15P        VSS 3f
ct15N   TAP15N        VSS 3f
ct16P   TAP16P        VSS 3f
ct16N   TAP16N        VSS 3f
ct17P   TAP17P        VSS 3f
ct17N   TAP17N        VSS 3f
ctedtp  xarray.edtp   VSS 3f
ctedtn  xarray.edtn   VSS 3f
ctebtp  xarray.ebtp   VSS 3f
ctebtn  xarray.ebtn   VSS 3f
ctdtp   xarray.dtp    VSS 3f
ctdtn   xarray.dtn    VSS 3f
ctbtp   xarray.btp    VSS 3f
ctbtn   xarray.btn    VSS 3f
ctftp   xarray.ftp    VSS 3f
ctftn   xarray.ftn    VSS 3f
cte1tp  xarray.e1tp   VSS 3f
cte1tn  xarray.e1tn   VSS 3f
cte2tp  xarray.e2tp   VSS 3f
cte2tn  xarray.e2tn   VSS 3f

.ends stage_array_wired
