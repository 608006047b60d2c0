# Print every library pin's antenna data as OpenROAD reads them, run by
# `openroad -python`.  Inputs from the environment:
#   TECH_LEF  the kit's technology LEF     ZADIAB_LEF  our library LEF
# One line per statement: ANTENNA GATE|DIFF|GATE2 <macro> <pin> <layer>
# <um2> (GATE2: under ANTENNAMODEL OXIDE2); ANTENNA_OK at the end.
import os

from openroad import Tech

tech = Tech()
tech.readLef(os.environ["TECH_LEF"])
tech.readLef(os.environ["ZADIAB_LEF"])


def layer(lay):
    return lay.getName() if lay else "-"


for lib in tech.getDB().getLibs():
    for m in lib.getMasters():
        for mt in m.getMTerms():
            rows = []
            if mt.hasDefaultAntennaModel():
                rows += [("GATE", a, lay) for a, lay in
                         mt.getDefaultAntennaModel().getGateArea()]
            if mt.hasOxide2AntennaModel():
                rows += [("GATE2", a, lay) for a, lay in
                         mt.getOxide2AntennaModel().getGateArea()]
            rows += [("DIFF", a, lay) for a, lay in mt.getDiffArea()]
            for kind, a, lay in rows:
                print(f"ANTENNA {kind} {m.getName()} {mt.getName()} "
                      f"{layer(lay)} {a!r}")
print("ANTENNA_OK")
