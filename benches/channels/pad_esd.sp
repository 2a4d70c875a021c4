* pad_esd: the pad and ESD capacitance at the receiver, 150 fF on each line
*   (specification: the channel, "with 150 fF pad and ESD per side")
* ports : p n  the receiver's pads (channel out_p/out_n, rx_term pad_p/pad_n); vss ground
* A capacitor to vss on each line, nothing else: the pad, its ESD diodes and their
*   wiring as one lumped load.  A bench part, kept apart from channel_8db/_12db/_16db
*   so that their loss (trace plus connector) has no pad capacitance in it; the lane
*   deck puts it between the channel and rx_term.
* cpad: per line, 150 fF by default, fixed, as the specification gives it (a stated
*   load, not a designed capacitor, so cscale does not scale it unless a deck passes
*   cpad={150f*cscale}); the 150 fF into 25 ohm (50 ohm line || 50 ohm termination)
*   is a pole at 1/(2 pi 25 ohm 150 fF) = 42 GHz.
.subckt pad_esd p n vss params: cpad=150f
Cp p vss {cpad}
Cn n vss {cpad}
.ends pad_esd
