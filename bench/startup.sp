narvik startup bench: supply and bench current ramp from zero, then a supply step
* ============================================================================
* startup.sp    Start-up of the bias and the self-biased LNA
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

* supply ramp over 1 us, then a 50 mV step at 5 us
* The dc values give the reference operating point, the pwl the transient.
VDD       VDD          0             dc {vdd} pwl(0 0 1u {vdd} 5u {vdd} 5.001u {vdd + 0.05})

* bench current, ramped with the supply
IBIAS     VDD          IBIAS         dc 100u pwl(0 0 1u 100u)
VSTANDBY  STANDBY      0             0

* state low
VSTATE    STATE_SOURCE 0             0
RSTATE    STATE_SOURCE STATE         100

* quiet 50 ohm sources
RSOURCEP  PAD_INP      0             50
RSOURCEN  PAD_INN      0             50
CPADINP   PAD_INP      0             80f
CPADINN   PAD_INN      0             80f

XNARVIK   PAD_INP PAD_INN PAD_OUTP PAD_OUTN STATE STANDBY IBIAS VDD 0 narvik

* output pads and loads
CPADOUTP  PAD_OUTP     0             80f
CPADOUTN  PAD_OUTN     0             80f
RLOADP    PAD_OUTP     0             50
RLOADN    PAD_OUTN     0             50

.control
save v(vdd) v(xnarvik.vbp) v(xnarvik.vcas) v(xnarvik.vbs) v(xnarvik.xlna.drainp) v(xnarvik.xlna.drainn) v(xnarvik.xbuffer.xcore.sourcep)

* operating point for reference
op
let start_op_vbp  = v(vdd) - v(xnarvik.vbp)
let start_op_vcas = v(xnarvik.vcas)
let start_op_vbs  = v(xnarvik.vbs)
let start_op_drp  = v(xnarvik.xlna.drainp)
let start_op_drn  = v(xnarvik.xlna.drainn)
let start_op_src  = v(xnarvik.xbuffer.xcore.sourcep)
print start_op_vbp start_op_vcas start_op_vbs start_op_drp start_op_drn start_op_src

* ramp from zero
* The operating point above is the reference only: the transient starts from
* zero on every node, so a second stable state would show as a wrong end point.
tran 0.5n 5.2u 0 5n uic

* node voltages, every 100 ns to 5 us, then every 2 ns after the step
let headroom = v(vdd) - v(xnarvik.vbp)
let sample = 0
while sample < 150
  if sample < 50
    let at = 100n * (sample + 1)
  else
    let at = 5u + 2n * (sample - 50)
  end
  meas tran start_vbp_t$&sample  find headroom                 at=$&at
  meas tran start_vcas_t$&sample find v(xnarvik.vcas)          at=$&at
  meas tran start_vbs_t$&sample  find v(xnarvik.vbs)           at=$&at
  meas tran start_drp_t$&sample  find v(xnarvik.xlna.drainp)   at=$&at
  meas tran start_drn_t$&sample  find v(xnarvik.xlna.drainn)   at=$&at
  meas tran start_src_t$&sample  find v(xnarvik.xbuffer.xcore.sourcep) at=$&at
  let sample = sample + 1
end
.endc

.end
