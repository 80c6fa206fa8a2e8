# ==================================================================================================
# offset_search.toml: the offset search's undecided case, for the project's tests
# ==================================================================================================
# Not a sign-off configuration (CI signs off only those in signoff/); tests/test_offset_search.py
# runs its one bench with `signoff sim` and expects the search to print no offset.
kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "a test of the project's offset search, not a model"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[library]
cells     = ["bitcell"]
schematic = "cells/{cell}.sp"

[[cell]]
name      = "sense_slice"
schematic = ["cells/sense_slice.sp", "cells/precharge.sp", "cells/colsel.sp", "cells/wdrv.sp", "cells/mpsa.sp"]

[spice]
options = "method=gear reltol=1e-3 klu"

[[bench]]
name = "sa_offset_undecided"
deck = "tests/cases/sa_offset_undecided.sp"
