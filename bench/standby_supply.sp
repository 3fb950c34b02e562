narvik standby supply bench: supply current of the chain in standby
* ============================================================================
* standby_supply.sp    Supply current in standby, from a transient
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

* The chain sleeps throughout and STATE rises at 50 ns, so the state drivers
* switch once in standby. The current is averaged from 150 to 390 ns, as a
* transient, since a failed operating point becomes a transient one.
.param state_at = 50n
.param edge     = 1n

* supply, with the bench current on a supply of its own
* The bench current keeps flowing in standby, into the IBIAS switch, so it
* is kept out of the supply current that the row judges.
VDD       VDD          0             {vdd}
VBENCH    BENCH        0             {vdd}
IBIAS     BENCH        IBIAS         100u

* control pins
VSTANDBY  STANDBY      0             {vdd}
VSTATE    STATE_SOURCE 0             pwl(0 0 {state_at} 0 {state_at + edge} {vdd})
RSTATE    STATE_SOURCE STATE         100

* quiet 50 ohm sources
RSOURCEP  PAD_INP      0             50
RSOURCEN  PAD_INN      0             50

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
save i(vdd)
tran 4n 400n 0 4n
meas tran standby_supply_a avg i(vdd) from=150n to=390n
let standby_current_ua = -standby_supply_a * 1e6
print standby_current_ua
.endc

.end
