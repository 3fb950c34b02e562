narvik standby bench: isolation and node wake-up of the chain
* ============================================================================
* standby.sp    Standby isolation and node wake-up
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

* The 1% band of the wake-up needs no tighter tolerance than 1e-3, which
* takes about a third off the node transient's time.
.option reltol=1e-3

* One netlist serves three runs. With standby_first = 0 and state_first = 1
* the pins hold the active state 1 throughout, for the reference operating
* point. With standby_first = 1 the chain starts in standby, STATE rises at
* 50 ns while it sleeps and STANDBY falls at 400 ns. The ac runs take their
* operating point at time zero, in standby.
.param standby_first = 0
.param state_first   = 1
.param state_at      = 50n
.param wake_at       = 400n
.param edge          = 1n

* supply, with the bench current on a supply of its own
* The bench current keeps flowing in standby, into the IBIAS switch.
VDD       VDD          0             {vdd}
VBENCH    BENCH        0             {vdd}
IBIAS     BENCH        IBIAS         100u

* control pins, 1 ns edges
VSTANDBY  STANDBY      0             pwl(0 {vdd * standby_first} {wake_at} {vdd * standby_first} {wake_at + edge} 0)
VSTATE    STATE_SOURCE 0             pwl(0 {vdd * state_first} {state_at} {vdd * state_first} {state_at + edge} {vdd})
RSTATE    STATE_SOURCE STATE         100

* antiphase 50 ohm sources for the isolation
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
save i(vdd) v(pad_outp) v(pad_outn) v(vdd) v(ibias)
+ v(xnarvik.vbp) v(xnarvik.vcas) v(xnarvik.vbs) v(xnarvik.vfollow)
+ v(xnarvik.xbias.py) v(xnarvik.xbias.tail) v(xnarvik.xbias.sw)
+ v(xnarvik.xlna.xcore.gatep) v(xnarvik.xlna.xcore.gaten)
+ v(xnarvik.xlna.drainp) v(xnarvik.xlna.drainn)
+ v(xnarvik.xlna.xcore.casp) v(xnarvik.xlna.xcore.casn)
+ v(xnarvik.xbuffer.xcore.gatep) v(xnarvik.xbuffer.xcore.gaten)
+ v(xnarvik.xbuffer.xcore.sourcep) v(xnarvik.xbuffer.xcore.sourcen)
+ v(xnarvik.xbuffer.xcore.sinkgatep) v(xnarvik.xbuffer.xcore.sinkgaten)

* active reference, state 1
op
wrdata active.txt v(vdd) v(ibias)
+ v(xnarvik.vbp) v(xnarvik.vcas) v(xnarvik.vbs) v(xnarvik.vfollow)
+ v(xnarvik.xbias.py) v(xnarvik.xbias.tail) v(xnarvik.xbias.sw)
+ v(xnarvik.xlna.xcore.gatep) v(xnarvik.xlna.xcore.gaten)
+ v(xnarvik.xlna.drainp) v(xnarvik.xlna.drainn)
+ v(xnarvik.xlna.xcore.casp) v(xnarvik.xlna.xcore.casn)
+ v(xnarvik.xbuffer.xcore.gatep) v(xnarvik.xbuffer.xcore.gaten)
+ v(xnarvik.xbuffer.xcore.sourcep) v(xnarvik.xbuffer.xcore.sourcen)
+ v(xnarvik.xbuffer.xcore.sinkgatep) v(xnarvik.xbuffer.xcore.sinkgaten)

* standby, state edge and wake-up without a tone
* A 4 ns step resolves the wake-up well inside its 1 us limit, and the
* record runs 1.2 us past the edge, so a node that took the whole limit
* would still show the 200 ns hold that the reader asks for.
alterparam standby_first = 1
alterparam state_first   = 0
reset
tran 4n 1.6u 0 4n
let standby_fall_s = 400n
print standby_fall_s
linearize
wrdata nodes.txt v(vdd) v(ibias)
+ v(xnarvik.vbp) v(xnarvik.vcas) v(xnarvik.vbs) v(xnarvik.vfollow)
+ v(xnarvik.xbias.py) v(xnarvik.xbias.tail) v(xnarvik.xbias.sw)
+ v(xnarvik.xlna.xcore.gatep) v(xnarvik.xlna.xcore.gaten)
+ v(xnarvik.xlna.drainp) v(xnarvik.xlna.drainn)
+ v(xnarvik.xlna.xcore.casp) v(xnarvik.xlna.xcore.casn)
+ v(xnarvik.xbuffer.xcore.gatep) v(xnarvik.xbuffer.xcore.gaten)
+ v(xnarvik.xbuffer.xcore.sourcep) v(xnarvik.xbuffer.xcore.sourcen)
+ v(xnarvik.xbuffer.xcore.sinkgatep) v(xnarvik.xbuffer.xcore.sinkgaten)

* isolation in standby, both states
* A loop over a vector would lose it to the next analysis's plot, so the
* loop runs over a control variable. The model bench sets nodes_only, since
* it needs the node transient alone.
if $?nodes_only
  echo isolation not run
else
  foreach state 0 1
    alterparam state_first = $state
    reset
    ac lin 61 2e9 8e9
    let sdd21_db = db(2 * (v(pad_outp) - v(pad_outn)))
    meas ac isolation_s{$state}_db max sdd21_db from=2e9 to=8e9
  end
end
.endc

.end
