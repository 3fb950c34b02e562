narvik model bench: chain Sdd21 and Sdd11 at 2, 5 and 8 GHz, both states
* ============================================================================
* chain.sp    Whole chain on transistors at three frequencies
* ============================================================================

* The sparam bench's fixture, run at the three frequencies of the model's
* gain rows.

.include ../../ip/narvik.sp
.include ../../ip/lattice.sp
.include ../../ip/lna.sp
.include ../../ip/lna_core.sp
.include ../../ip/lattice_core.sp
.include ../../ip/driver.sp
.include ../../ip/bias.sp
.include ../../ip/buffer.sp
.include ../../ip/buffer_core.sp

.param state_sel   = 0
.param standby_sel = 0

* supply and bench current
VDD       VDD          0             {vdd}
IBIAS     VDD          IBIAS         100u
VSTANDBY  STANDBY      0             {vdd * standby_sel}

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
set wr_singlescale
set wr_vecnames
option numdgt=12

* one table for each state
foreach state 0 1
  if $state = 1
    alterparam state_sel = 1
    reset
  end
  ac lin 3 2e9 8e9
  let sdd21 = 2 * (v(pad_outp) - v(pad_outn))
  let sdd11 = 2 * (v(pad_inp) - v(pad_inn)) - 1
  wrdata chain_s{$state}.txt sdd21 sdd11
end

* both states in standby, state 1 first
alterparam standby_sel = 1
foreach state 1 0
  alterparam state_sel = $state
  reset
  ac lin 3 2e9 8e9
  let sdd21 = 2 * (v(pad_outp) - v(pad_outn))
  wrdata chain_standby_s{$state}.txt sdd21
end
.endc

.end
