# Macro benches and the trim search

Failures met while bringing up the command benches of the whole macro, with their cause and fix.

## Noise plot not found

The noise bench stopped with "no such plot named noise1" at tt (`signoff sim ... noise --corner tt`). ngspice numbers its plots across the whole session, and a search runs a dozen AC analyses before the noise run, so the spectrum plot is not always `noise1`. The bench now reads `onoise_total` from the plot that the noise analysis leaves current and then steps back with `setplot previous` to the spectrum. As a check on that step, our integral of the whole spectrum must agree with ngspice's own total within 2%, or the bench stops.

## Log sweep short of its band

The first noise run asked for 10 kHz to 3 MHz and got a record that stopped just short of 3 MHz, so the integration refused the band. The sweep now runs 5% past both ends of the band and the integral is taken over the band itself.

## Recovered singular matrix

A mismatch sample at ff_hot (`signoff sim ... trim --corner ff_hot`, sample 6) stopped the search on "Warning: singular matrix: check node xdut.xfollower.comp". With the follower off, its internal nodes hang on off devices only, and ngspice warns before it recovers by gmin stepping. The session treated every such line as an error. It now stops on the messages that mean an analysis was lost (an error line, "simulation(s) aborted", "iteration limit reached", a time step too small) and logs the rest.

## Ports joined by a wire in the logic

The first synthesis joined `tg_on` to `atb_in_en` and `fol_on` to `atb_out_en` by plain wires, which a SPICE subcircuit cannot express. `insbuf` now puts a kit buffer between such ports, so every enable is driven by a cell.
