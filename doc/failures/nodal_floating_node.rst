Nodal model on the extracted pad network
========================================

With mux4, bias and padnet taken from their extractions, the model bench stopped at
tt_3v3_27C with "the network is singular at DC" (``signoff sim signoff/daymux.toml model
--corner tt_3v3_27C``). The nodal model now reads each drawn block's wiring capacitors as well
as its devices, and padnet's extraction holds a net that conducts to nothing: the body of rsil
(net_3_95_3), with 14.8 fF to vss and 0.3 fF to each of out and pad, which Magic ties to ground
through 1e15 ohm only. Its row of the conductance matrix was zero, so the matrix could not be
inverted for the poles.

Such a node follows its capacitive divider at every frequency, so the network now removes it
exactly before the loop is formed: with G[k, :] zero, G' = G - G[:, k] C[k, :] / C[k, k] and
C' = C - C[:, k] C[k, :] / C[k, k]. The same step takes any gate that only capacitors hold,
with its transconductance acting through the divider. tests/test_nodal.py checks both cases
against hand values.
