# Crossed corners

The short benches were run once at five corners that cross the locked ones, with `make crossed` (`signoff sim benches/crossed.toml loop lockrange pd --corner ... --samples 0`, schematic, no mismatch). The fine, wake, startup and macro benches were not run there.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_105 | ss | 1.62 V | 105 C | high |
| ff_1v98_m40 | ff | 1.98 V | -40 C | low |
| ff_1v62_105 | ff | 1.62 V | 105 C | low |
| ss_1v62_m40_lowrc | ss | 1.62 V | -40 C | low |
| ff_1v98_105_highrc | ff | 1.98 V | 105 C | high |

The power-down bench chooses the hd Liberty of the same process nearest in temperature and supply at a corner outside the locked three.

| Corner | Slow gear margin | Boosted gear margin | Bias pole over crossover (worse gear) | Lock range slow / fast | Power-down current |
|---|---|---|---|---|---|
| ss_1v62_105 | 49.5 deg | 39.0 deg | 3.20 | 2.0% / 4.0% | 2.15 uA |
| ff_1v98_m40 | 46.7 deg | 17.3 deg | 1.47 | no figure | 0.004 uA |
| ff_1v62_105 | 45.0 deg (44.97) | 21.2 deg | 1.74 | 2.5% / 4.0% | 2.39 uA |
| ss_1v62_m40_lowrc | 45.3 deg | 19.8 deg | 1.67 | 3.0% / 4.0% | 0.008 uA |
| ff_1v98_105_highrc | 52.2 deg | 29.3 deg | 2.04 | no figure | 4.14 uA |

What failed:

- The lock range with REF slow falls to 2.0% at slow and hot and to 2.5% at fast and hot with a low supply, against 3%. Both corners are hot, where the starved pull-up and pull-down of the injected stage differ most. The locked corners hold 3.0 to 4.0%.
- The slow gear keeps 45 degrees only just at ff_1v62_105 (44.97) and ss_1v62_m40_lowrc (45.3). Low resistors lower the zero resistor and move the zero towards the crossover.
- The boosted gear misses 45 degrees at every crossing, as it does at the locked corners.
- At ff_1v98_m40 and ff_1v98_105_highrc the lock-range bench gives no figure, because its replica search starts from the ff control voltages of the locked corner (0.74 and 0.80 V), where these rings run too slow for three cycles in the measuring window. This is a limit of the search's starting points, not a measured miss.
- Power-down current stays under 5 uA everywhere (4.14 uA at ff_1v98_105_highrc, almost all of it logic leakage).

None of these was mended here. They are listed in `signoff/pending` under `crossed_corners`.
