* ==============================================================================
* stage_array_wires.spice  estimated wire loads of the schematic array
* ==============================================================================

* Schematic simulations instantiate stage_array_wired where they would place
* stage_array. Loads on inner nets name them by instance path (xcore.N1P),
* which ngspice resolves after flattening. The drawn array is extracted instead.
.subckt stage_array_wired LIP LIN N0P N0N DP DN DPP DPN
+ TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N TAP9P TAP9N TAP10P TAP10N TAP11P TAP11N
+ TAP12P TAP12N TAP13P TAP13N TAP14P TAP14N TAP15P TAP15N TAP16P TAP16N TAP17P TAP17N
+ RING_OE RING_OEB VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS
xcore  LIP LIN N0P N0N DP DN DPP DPN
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
cwN1P   xcore.N1P    VSS 5f
cwN1N   xcore.N1N    VSS 5f
cwN2P   xcore.N2P    VSS 5f
cwN2N   xcore.N2N    VSS 5f
cwN3P   xcore.N3P    VSS 5f
cwN3N   xcore.N3N    VSS 5f
cwN4P   xcore.N4P    VSS 5f
cwN4N   xcore.N4N    VSS 5f
cwN5P   xcore.N5P    VSS 5f
cwN5N   xcore.N5N    VSS 5f
cwN6P   xcore.N6P    VSS 5f
cwN6N   xcore.N6N    VSS 5f
cwN7P   xcore.N7P    VSS 5f
cwN7N   xcore.N7N    VSS 5f
cwN8P   xcore.N8P    VSS 5f
cwN8N   xcore.N8N    VSS 5f
cwN9P   xcore.N9P    VSS 5f
cwN9N   xcore.N9N    VSS 5f
cwN10P  xcore.N10P   VSS 5f
cwN10N  xcore.N10N   VSS 5f
cwN11P  xcore.N11P   VSS 5f
cwN11N  xcore.N11N   VSS 5f
cwN12P  xcore.N12P   VSS 5f
cwN12N  xcore.N12N   VSS 5f
cwN13P  xcore.N13P   VSS 5f
cwN13N  xcore.N13N   VSS 5f
cwN14P  xcore.N14P   VSS 5f
cwN14N  xcore.N14N   VSS 5f
cwN15P  xcore.N15P   VSS 5f
cwN15N  xcore.N15N   VSS 5f
cwN16P  xcore.N16P   VSS 5f
cwN16N  xcore.N16N   VSS 5f
cwN17P  xcore.N17P   VSS 5f
cwN17N  xcore.N17N   VSS 5f
cwEDP   xcore.EDP    VSS 5f
cwEDN   xcore.EDN    VSS 5f
cwEBP   xcore.EBP    VSS 5f
cwEBN   xcore.EBN    VSS 5f
cwDP    DP            VSS 5f
cwDN    DN            VSS 5f
cwBP    xcore.BP     VSS 5f
cwBN    xcore.BN     VSS 5f
cwDPP   DPP           VSS 5f
cwDPN   DPN           VSS 5f
cwe1p   xcore.e1p    VSS 5f
cwe1n   xcore.e1n    VSS 5f
cwe2p   xcore.e2p    VSS 5f
cwe2n   xcore.e2n    VSS 5f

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
ctedtp  xcore.edtp   VSS 3f
ctedtn  xcore.edtn   VSS 3f
ctebtp  xcore.ebtp   VSS 3f
ctebtn  xcore.ebtn   VSS 3f
ctdtp   xcore.dtp    VSS 3f
ctdtn   xcore.dtn    VSS 3f
ctbtp   xcore.btp    VSS 3f
ctbtn   xcore.btn    VSS 3f
ctftp   xcore.ftp    VSS 3f
ctftn   xcore.ftn    VSS 3f
cte1tp  xcore.e1tp   VSS 3f
cte1tn  xcore.e1tn   VSS 3f
cte2tp  xcore.e2tp   VSS 3f
cte2tn  xcore.e2tn   VSS 3f

.ends stage_array_wired
