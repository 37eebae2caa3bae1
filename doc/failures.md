# Design failures

Each entry gives what failed, why, and what was changed.

## Rectifier starved by body effect

The first chain had every diode's bulk on VSS. Driven with 0.39 V at RFX and held at 1.1 V, it
delivered 6.6 nA at tt and 0.1 nA at ss, 0 C, against a load budget of 8 nA. The upper diodes
sit up to 1.1 V above their bulk, and their zero-bias current falls by two to three decades.
Each hold node now has an isolated p-well that holds the diode on either side of it, with the
bulk on the hold node, which brought the ss, 0 C figure to 4.6 nA (see the rectifier notes).

## Kit junction diode stops the transient

The isolated wells' junctions were first modelled with the kit's dantenna diode. The transient
stopped at 5 ns with a time step too small on the diode's internal series-resistance node. The
junction is reverse biased and its leakage is below 1 fA, so it is kept as an estimated
capacitance only.

## Initial conditions lost on a failed operating point

A first RF run ignored the rectifier's start values, and VSTORE started at 0 V. Empty stand-in
cells left DET and LIM floating, the operating point failed, and ngspice fell back to a
transient operating point that drops every .ic. Every net now has a DC path, and the benches
print VSTORE at the start of the tone so that a lost start shows.
