narvik model bench: buffer port admittances with its bias
* ============================================================================
* buffer.sp    Four-port admittance of the output buffer
* ============================================================================

* The buffer with its own bias cell and the 100 uA bench current has its two
* inputs and two outputs held at 0 V, their DC level in the chain, and driven
* one at a time, with the link loads of ip/narvik.sp at its ports.

.include ../../ip/buffer.sp
.include ../../ip/buffer_core.sp
.include ../../ip/bias.sp
.include ../../ip/narvik.sp

* standby input, 0 active and 1 in standby
.param standby_sel = 0

* supply and bench current
VDD    VDD      0      {vdd}
IBIAS  VDD      IBIAS  100u
VSTBY  STANDBY  0      {vdd * standby_sel}

* held ports
VINP   INP   0  dc 0  ac 0
VINN   INN   0  dc 0  ac 0
VOUTP  OUTP  0  dc 0  ac 0
VOUTN  OUTN  0  dc 0  ac 0

XBIAS    IBIAS STANDBY VCAS VBP VBS VFOLLOW VDD 0  bias
XBUFFER  INP INN OUTP OUTN VBS VFOLLOW VDD 0                buffer

* links from the lattice and to the pads
XLINK_IN   INP  INN  0                    link_load
XLINK_OUT  OUTP OUTN 0                    link_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* one table for each driven port, 1 to 10 GHz in 250 MHz steps
foreach driven inp inn outp outn
  alter @v{$driven}[acmag] = 1
  ac lin 37 1e9 10e9
  wrdata buffer_{$driven}.txt i(vinp) i(vinn) i(voutp) i(voutn)
  alter @v{$driven}[acmag] = 0
end

* the same tables in standby
alterparam standby_sel = 1
reset
foreach driven inp inn outp outn
  alter @v{$driven}[acmag] = 1
  ac lin 37 1e9 10e9
  wrdata buffer_standby_{$driven}.txt i(vinp) i(vinn) i(voutp) i(voutn)
  alter @v{$driven}[acmag] = 0
end
.endc

.end
