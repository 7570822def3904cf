* ============================================================================
* heal_caps.spice : C1, C2, C3 capacitor trio from equal units
* ============================================================================
* Sixteen 750 fF cap_cmim units (22.36 um square, 1.5 fF/um^2):
* C1 = 4, C2 = 4, C3 = 8 units, so Cu = 3 pF and C3 = 6 pF.
* Each unit is its own instance so that each draws its own mismatch.
* Plus = top plate (TopMetal1), minus = bottom plate (Metal5).
* Drawn in layout/heal_caps.py: a common-centroid 4 x 4 array in a ring of
* twenty dummies with both plates on vss; the wiring comes from extraction.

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

.ends heal_caps
