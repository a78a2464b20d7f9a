# espmiller

espmiller is a regenerative (Miller) divide-by-two hard macro on IHP SG13G2. It divides the
56 GHz VCO of an optical-link transmitter PLL down to its 28 GHz half-rate clock, and is
specified to divide from 44 to 60 GHz with 200 mVpp at its input. A Gilbert mixer takes the
input on its lower pair, its switching quad is driven by the divider's own output, and a
differential shunt-feedback TIA after the quad sets the loop's gain and low-pass shape. Two
emitter followers close the loop through coupling caps, and a follower buffer drives the next
stage. Every device is npn13G2, rppd, rsil or cap_cmim, on a 3.135 to 3.465 V supply.

```
             inp/inn (AC-coupled)        +------------- C_lo <----------------+
  driver ---> mixer: input pair, tail ---> quad ---> TIA ---> follower 1 ---> follower 2
                   ^ vbn, vcm_in           ^ vcm_lo   ^ itia     |
              bias <--- iref (200 uA)                            +---> buffer ---> outp/outn ---> load
```

## Results

All figures are from schematics with estimated wire loads, from
`signoff run signoff/espmiller.toml`. The loop is not drawn yet and the model is not built yet.

| Figure | Limit | tt | Worst corner |
|---|---|---|---|
| ratio at 56 GHz, 200 mVpp | 1.99 to 2.01 | 2.000 | slow_hot does not divide |
| ratio at 44, 52, 60 GHz, 200 mVpp | 1.99 to 2.01 | 2.000 | slow_hot fails at 60 GHz |
| ratio at 75 GHz (stretch) | 1.99 to 2.01 | 2.000 | tt only |
| minimum input at 56 GHz | 150 mVpp | 84 mVpp | 216 mVpp (slow_hot) |
| minimum input, 5 mismatch samples | 150 mVpp | 105 mVpp | 244 mVpp (slow_hot) |
| output swing into the next stage | 300 mVpp | 594 mVpp | none at slow_hot, 56 and 60 GHz |
| output cycles to 90% of swing | 40 | 2.3 | none at slow_hot |
| VCE max at 3.465 V | 1.6 V | 1.26 V | 1.37 V (slow_cold) |
| supply current, 3.3 V, 27 C | 24 mA | 18.3 mA | tt only |
| TIA phase margin | 45 deg | 110 deg | 110 deg (slow_cold) |

The design report is `doc/design.rst`, the review of the plan `doc/design_review.rst` and the
failures met on the way `doc/design_notes.rst`. What is still open is in `signoff/pending`.

## Setting up

The machine needs ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT` and the project's
sign-off command, `signoff`. Then:

```
python3 -m pip install numpy pytest matplotlib
make test
```

`make test` runs pytest and then `signoff run` on each configuration in `signoff/`. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list. `make sim` runs the divider at tt with 56 GHz in, `make device` the npn13G2
fT sweep and `make plots` the figures of the report (matplotlib is needed for that alone).

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | the five leaf cells as xschem schematics and symbols |
| `spice/` | the loop and the macro, in SPICE |
| `benches/` | ngspice decks, the driver, the next-stage load |
| `espmiller/` | measurements, the search, the stress script, the fT sweep, plots |
| `tests/` | pytest cases; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
