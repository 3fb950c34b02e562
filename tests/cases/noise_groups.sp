noise groups case: a chain whose LNA core and buffer are named as extracted
* ============================================================================
* noise_groups.sp    Instances for the noise script's device groups
* ============================================================================

* Not simulated. The noise script reads it as the run's deck, to map each
* device to its parent subcircuit and nets. The LNA's core and the buffer
* name their devices X1, X2 and so on, as Magic's extraction does, and the
* input device xm1n keeps its schematic name.

.subckt coil A B l=2n
R1  A  B  1
.ends coil

.subckt lna_core INP INN DRAINP DRAINN COILP COILN OUTP OUTN VCAS VBP VDD VSS
X1    drainp  gatep  VSS    rppd          w=2u   l=2.54u
X2    drainn  gaten  VSS    rppd          w=2u   l=2.54u
X3    VSS     gatep  casp   VSS   sg13_lv_nmos  w=4.3u  l=0.13u
XM1N  casn    gaten  VSS    VSS   sg13_lv_nmos  w=300u  l=0.13u  ng=70
X4    casp    vcas   drainp VSS   sg13_lv_nmos  w=6.25u l=0.13u
X5    VDD     VBP    drainn VDD   sg13_lv_pmos  w=3.6u  l=0.18u
X6    casp    VBP    VDD    VDD   sg13_lv_pmos  w=3.6u  l=0.18u
.ends lna_core

.subckt lna INP INN OUTP OUTN VCAS VBP VDD VSS
XLGP   INP     INP_A   coil  l=1.2n
XLGN   INN     INN_A   coil  l=1.2n
XCORE  INP_A INN_A DRAINP DRAINN COILP COILN OUTP OUTN VCAS VBP VDD VSS  lna_core
XLOP   DRAINP  COILP   coil  l=1.36n
XLON   DRAINN  COILN   coil  l=1.36n
.ends lna

.subckt buffer INP INN OUTP OUTN VBS VDD VSS
X7      sourcep sinkgatep VSS     VSS   sg13_lv_nmos  w=4u  l=0.2u
XSINKN  sourcen sinkgaten VSS     VSS   sg13_lv_nmos  w=180u l=0.2u ng=45
X8      INP     VSS       VSS     rppd          w=10u l=2.8u
X9      sourcen VSS       VSS     rppd          w=20u l=7.5u
X10     VDD     gatep     sourcep VSS   sg13_lv_nmos  w=2u  l=0.13u
.ends buffer

.subckt lattice AP AN BP BN STATE VDD VSS
XCOIL_S1  S1A  S1B  coil  l=1.8n
.ends lattice

.subckt narvik INP INN OUTP OUTN STATE IBIAS VDD VSS
XLNA      INP INN LATTICE_AP LATTICE_AN VCAS VBP VDD VSS               lna
XLATTICE  LATTICE_AP LATTICE_AN LATTICE_BP LATTICE_BN STATE VDD VSS    lattice
XBUFFER   LATTICE_BP LATTICE_BN OUTP OUTN VBS VDD VSS                  buffer
.ends narvik

XNARVIK  PAD_INP PAD_INN PAD_OUTP PAD_OUTN STATE IBIAS VDD 0  narvik
RSTATE   STATE_SOURCE STATE 100

.end
