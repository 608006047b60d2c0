"""An independent verification bench for the views and the security report.

Written from docs/characterisation.md ("Clocking", "Benches",
"Definitions") alone: its own clock waveforms and stimulus order
(``stimulus``), its own decks and ngspice sessions (``deck``), its own
reading of ngspice's binary output (``raw``), its own measurements
(``measure``), the comparison with the committed Liberty files,
reports/security.csv and reports/transitions.csv (``compare``), and the
report (``report``).  Nothing here imports the characterisation
(tests/test_house.py checks that).
"""
