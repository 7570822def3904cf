* ============================================================================
* heal_caps.spice : C1, C2, C3 capacitor trio from equal units
* ============================================================================
* Sixteen 750 fF cap_cmim units (22.36 um square, 1.5 fF/um^2):
* C1 = 4, C2 = 4, C3 = 8 units, so Cu = 3 pF and C3 = 6 pF.
* Each unit is its own instance so that each draws its own mismatch.
* Plus = top plate (Metal3 side), minus = bottom plate.

.subckt heal_caps c1t c1b c2t c2b c3t c3b vss

* --- C1, 4 units --------------------------------------------------------------
xc1a  c1t c1b  cap_cmim w=22.36u l=22.36u
xc1b  c1t c1b  cap_cmim w=22.36u l=22.36u
xc1c  c1t c1b  cap_cmim w=22.36u l=22.36u
xc1d  c1t c1b  cap_cmim w=22.36u l=22.36u

* --- C2, 4 units --------------------------------------------------------------
xc2a  c2t c2b  cap_cmim w=22.36u l=22.36u
xc2b  c2t c2b  cap_cmim w=22.36u l=22.36u
xc2c  c2t c2b  cap_cmim w=22.36u l=22.36u
xc2d  c2t c2b  cap_cmim w=22.36u l=22.36u

* --- C3, 8 units --------------------------------------------------------------
xc3a  c3t c3b  cap_cmim w=22.36u l=22.36u
xc3b  c3t c3b  cap_cmim w=22.36u l=22.36u
xc3c  c3t c3b  cap_cmim w=22.36u l=22.36u
xc3d  c3t c3b  cap_cmim w=22.36u l=22.36u
xc3e  c3t c3b  cap_cmim w=22.36u l=22.36u
xc3f  c3t c3b  cap_cmim w=22.36u l=22.36u
xc3g  c3t c3b  cap_cmim w=22.36u l=22.36u
xc3h  c3t c3b  cap_cmim w=22.36u l=22.36u

* --- estimated wiring and plate parasitics -----------------------------------
* The bottom plate (Metal5) sees the substrate through the whole stack,
* about 1 % of the plate; the tops only through their feed wires.
cw1b  c1b vss  30f
cw2b  c2b vss  30f
cw3b  c3b vss  60f
cw1t  c1t vss  10f
cw2t  c2t vss  10f
cw3t  c3t vss  15f

.ends heal_caps
