* Estimated loads of the core while it is a schematic, included by the
* analog top. The core's internal nets are reached by their flattened names.
* This file goes when the extracted core replaces the schematic.

* wire
cwcz z vss 20f
cwcx inm vss 15f
cwcout out vss 15f
cwcnb xcore.nb vss 30f
cwcnd xcore.nd vss 30f
cwcib icfoa vss 30f

* isolated p-wells over deep n-well, at 2.5 to 3.7 V of reverse bias
* 0.39 fF/um2 and 0.37 fF/um at zero bias, well 2 um beyond the diffusion
cjwn1 xcore.b vss 54f
cjwn2 inm vss 77f
cjwn6 xcore.d vss 42f
cjwn7 out vss 82f

* n-wells tied to the PMOS sources, 0.09 fF/um2 and 0.58 fF/um at zero bias
cjwp1 xcore.a vss 37f
cjwp2 inm vss 66f
cjwp6 xcore.c vss 50f
cjwp7 out vss 110f
