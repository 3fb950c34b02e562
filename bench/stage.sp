narvik stage bench: voltage ratio across each block and chain Sdd21 of both states, 2 to 8 GHz
* ============================================================================
* stage.sp    Stage budget of the chain and its gain flatness
* ============================================================================

.include ../ip/narvik.sp
.include ../ip/lattice.sp
.include ../ip/lna.sp
.include ../ip/lna_core.sp
.include ../ip/lattice_core.sp
.include ../ip/driver.sp
.include ../ip/bias.sp
.include ../ip/buffer.sp
.include ../ip/buffer_core.sp

.param state_sel = 0

* supply and bench current
VDD       VDD          0             {vdd}
IBIAS     VDD          IBIAS         100u
VSTANDBY  STANDBY      0             0

* state pin through 100 ohm
VSTATE    STATE_SOURCE 0             {vdd * state_sel}
RSTATE    STATE_SOURCE STATE         100

* antiphase 50 ohm sources, differential EMF of 1 V
VSOURCEP  SOURCE_P     0             dc 0 ac 0.5 0
VSOURCEN  SOURCE_N     0             dc 0 ac 0.5 180
RSOURCEP  SOURCE_P     PAD_INP       50
RSOURCEN  SOURCE_N     PAD_INN       50

* input pads
CPADINP   PAD_INP      0             80f
CPADINN   PAD_INN      0             80f

XNARVIK   PAD_INP PAD_INN PAD_OUTP PAD_OUTN STATE STANDBY IBIAS VDD 0 narvik

* output pads and 50 ohm loads
CPADOUTP  PAD_OUTP     0             80f
CPADOUTN  PAD_OUTN     0             80f
RLOADP    PAD_OUTP     0             50
RLOADN    PAD_OUTN     0             50

.control
let state_index = 0

* the block boundaries, nets of the schematic levels that stay in the netlist
* (narvik and lna), so they read the same with every leaf block extracted
save pad_inp pad_inn pad_outp pad_outn
save xnarvik.xlna.inp_a xnarvik.xlna.inn_a
save xnarvik.xlna.drainp xnarvik.xlna.drainn
save xnarvik.lattice_ap xnarvik.lattice_an
save xnarvik.lattice_bp xnarvik.lattice_bn

* both states from one netlist
* Each state's measures are taken right after its own run, with the state in
* every name, because ngspice would run a .meas card after every analysis.
* Each stage is the differential (P less N) voltage at its output boundary
* over that at its input boundary. The source term is twice the input pads'
* voltage per volt of EMF, the input mismatch, so that the source term and
* the five stages add up to the chain's Sdd21.
while state_index < 2
  alterparam state_sel = $&state_index
  reset
  set tag = s$&state_index
  ac lin 61 2e9 8e9
  let v_pad_in  = v(pad_inp) - v(pad_inn)
  let v_core_in = v(xnarvik.xlna.inp_a) - v(xnarvik.xlna.inn_a)
  let v_drain   = v(xnarvik.xlna.drainp) - v(xnarvik.xlna.drainn)
  let v_port_a  = v(xnarvik.lattice_ap) - v(xnarvik.lattice_an)
  let v_port_b  = v(xnarvik.lattice_bp) - v(xnarvik.lattice_bn)
  let v_pad_out = v(pad_outp) - v(pad_outn)
  let source_db        = db(2 * v_pad_in)
  let input_network_db = db(v_core_in / v_pad_in)
  let lna_core_db      = db(v_drain / v_core_in)
  let output_coil_db   = db(v_port_a / v_drain)
  let lattice_db       = db(v_port_b / v_port_a)
  let buffer_db        = db(v_pad_out / v_port_b)
  let s21_db           = db(2 * v_pad_out)
  let k = 0
  while k < 61
    let fmhz = 2000 + 100 * k
    let fhz  = fmhz * 1e6
    meas ac source_db_{$tag}_f$&fmhz        find source_db        at=$&fhz
    meas ac input_network_db_{$tag}_f$&fmhz find input_network_db at=$&fhz
    meas ac lna_core_db_{$tag}_f$&fmhz      find lna_core_db      at=$&fhz
    meas ac output_coil_db_{$tag}_f$&fmhz   find output_coil_db   at=$&fhz
    meas ac lattice_db_{$tag}_f$&fmhz       find lattice_db       at=$&fhz
    meas ac buffer_db_{$tag}_f$&fmhz        find buffer_db        at=$&fhz
    meas ac s21_db_{$tag}_f$&fmhz           find s21_db           at=$&fhz
    let k = k + 1
  end
  let state_index = state_index + 1
end
.endc

.end
