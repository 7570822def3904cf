noise of a 1 kohm resistor across 1 pF, 27 C
* ============================================================================
* noise_rc.sp : test input for model.noise, kT/C of an RC
* ============================================================================
* tests/test_noise.py runs it for noise_rc.raw, the spectral plot of the RC.
* The corner is at 159 MHz, so 1 Hz to 10 GHz holds 0.990 of kT/C.

vin    in    0     dc 0 ac 1
r1     in    out   1k
c1     out   0     1p

.control
noise v(out) vin dec 20 1 10g 1
setplot noise1
write noise_rc.raw
.endc
.end
