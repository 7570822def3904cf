* three fingers of one PMOS (the second drawn the other way round), a
* finger of another gate, a wiring capacitor and a MIM capacitor
.subckt dut a b g h vdd vss
X0 a g b vdd sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=1u pre_layout=0
Cw0 a g 1.5e-15
X1 b g a vdd sg13_lv_pmos ad=3p pd=30u as=4p ps=40u w=10u l=1u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=5p pd=50u as=6p ps=60u w=10u l=1u pre_layout=0
X3 a h b vdd sg13_lv_pmos ad=1p pd=10u as=1p ps=10u w=10u l=1u pre_layout=0
X4 a vss cap_cmim l=36.5u w=36.5u
.ends dut
