* The cells of bench sparam, a few devices of each block
* bias, extracted by Magic
.subckt bias IBIAS VCAS VBP VBS VDD VSS
X0 VSS IBIAS IBIAS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X7 py IBIAS sw VSS sg13_lv_nmos w=4u l=0.3u pre_layout=0
X10 sw VSS VSS rppd l=2.05u w=1u
X14 py VBP VDD VDD sg13_lv_pmos w=3.6u l=0.18u pre_layout=0
X6 VBP VDD cap_cmim l=36.5u w=36.5u
Cw0 IBIAS VBP 2.9117e-16
.ends bias

* lna_core, extracted by Magic
.subckt lna_core INP INN DRAINP DRAINN COILP COILN OUTP OUTN VCAS VBP VDD VSS
X2 casp gatep VSS VSS sg13_lv_nmos w=4.29u l=0.13u pre_layout=0
X10 VSS gaten casn VSS sg13_lv_nmos w=4.29u l=0.13u pre_layout=0
X5 DRAINP VBP VDD VDD sg13_lv_pmos w=3.6u l=0.18u pre_layout=0
X8 casp VBP VDD VDD sg13_lv_pmos w=3.6u l=0.18u pre_layout=0
X20 DRAINP gatep VSS rppd l=2.54u w=2u
XWIRE DRAINP VSS cparasitic c=8f
.ends lna_core

* buffer, extracted by Magic
.subckt buffer INP INN OUTP OUTN VBS VDD VSS
X1 VDD gatep sourcep VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 sourcen gaten VDD VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
.ends buffer
