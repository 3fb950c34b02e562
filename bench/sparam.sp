narvik sparam bench: Sdd21 and Sdd11 of both states, 1 to 10 GHz
* ============================================================================
* sparam.sp    Chain S-parameters of both states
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
set units=degrees
let state_index = 0

* both states from one netlist
* Each state's measures are taken right after its own run, with the state in
* every name, because ngspice would run a .meas card after every analysis.
while state_index < 2
  alterparam state_sel = $&state_index
  reset
  set tag = s$&state_index
  ac lin 91 1e9 10e9
  let sdd21   = 2 * (v(pad_outp) - v(pad_outn))
  let sdd11   = 2 * (v(pad_inp) - v(pad_inn)) - 1
  let s21_db  = db(sdd21)
  let s21_deg = ph(sdd21)
  let s11_db  = db(sdd11)
  if state_index = 0
    let phase_unit_deg = ph(j(1))
    print phase_unit_deg
  end
  let k = 0
  while k < 91
    let fmhz = 1000 + 100 * k
    let fhz  = fmhz * 1e6
    meas ac s21_db_{$tag}_f$&fmhz  find s21_db  at=$&fhz
    meas ac s21_deg_{$tag}_f$&fmhz find s21_deg at=$&fhz
    meas ac s11_db_{$tag}_f$&fmhz  find s11_db  at=$&fhz
    let k = k + 1
  end
  let state_index = state_index + 1
end
.endc

.end
