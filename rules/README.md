# Layout rules of our own

`layout_rules.py` measures two of the kit's rules on the drawn core, beside the kit's DRC deck that the sign-off runs. It is a Python script on the klayout module and runs on one thread. `make rules` runs it on `build/layout/kholdo_core.gds` with top cell `kholdo_core`:

```
$PYTHON_EXE rules/layout_rules.py build/layout/kholdo_core.gds kholdo_core
```

The layer numbers are read by name from the kit's KLayout layer table (`Activ.drawing`, `pSD.drawing`, `nSD.block`, `NWell.drawing`, `PWell.block`, `Metal1.drawing` to `Metal5.drawing`, `TopMetal2.drawing`) under `$PDK_ROOT/ihp-sg13g2`.

## Rules

| rule | layer | measured |
|---|---|---|
| LU.b | Activ | every part of N+ Activ outside NWell within 20 um of a substrate tie |
| M1.e | Metal1 | 0.22 um beside lines wider than 0.3 um over runs above 1 um |
| M1.f | Metal1 | 0.6 um beside lines wider than 10 um over runs above 10 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um beside lines wider than 0.39 um over runs above 1 um |
| M2.f to M5.f | Metal2 to Metal5 | 0.6 um beside lines wider than 10 um over runs above 10 um |
| TM2.bR | TopMetal2 | 5 um beside lines wider than 5 um over runs above 50 um |

N+ Activ is Activ outside pSD and nSD block, and a substrate tie is Activ inside pSD. Both exclude NWell and PWell block. The distance to the ties is Euclidean, so a corner of N+ Activ 14.2 um off in both axes (20.08 um) fails. The worst case is the farthest point of N+ Activ from any tie, found by bisection to the database unit.

A line is wide where it survives a shrink by half the width limit and the grow back. The space is checked on the whole metal with projection metrics, so a narrow line in between shields. A gap counts when the wide part of one of its two edges faces the other edge over more than the run, which means a line that is wide only for a short stretch does not make a long narrow neighbour fail. One line that is wide is enough.

## Output

Each rule prints one line with its violation count, and for a violation the worst case in um with its location. A violation count is the number of N+ areas for LU.b and the number of merged gaps for the spacing rules. The closing line gives the verdict:

| closing | exit status |
|---|---|
| `rules on kholdo_core: PASS, 12 rules` | 0 |
| `rules on kholdo_core: FAIL, N violations in M of 12 rules` | 1 |
| `rules on kholdo_core: ERROR, N of 12 rules not evaluated` | 2 |
| `rules: ERROR, ...` (missing or unreadable GDS, missing top cell, no kit layer table, no shape on any rule layer, internal error) | 2 |

A rule that cannot be evaluated, for example a width limit that is an odd number of database units, prints `not evaluated` and never counts as zero violations.

## Tests

`tests/rules.test` writes small layouts at test time with `tests/cases/rules/write_cases.py` and passes each rule just inside and fails it just outside its limit. The spacing cases run on every metal that the rule covers, and the worst case is checked with unequal values in both orders.
