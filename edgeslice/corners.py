"""The process corners every simulation, Liberty file and report uses.  Ground floor."""
from __future__ import annotations

# name -> (model corner section, temperature C, VDD V)
CORNERS = {
    "tt": ("tt", 25, 1.80),
    "ss": ("ss", 100, 1.60),
    "ff": ("ff", -40, 1.95),
}
# Liberty corner names (kit style: process_temperature_voltage)
CORNER_NAMES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
CORNER_TITLE = {"tt": "tt, 25 C, 1.80 V", "ss": "ss, 100 C, 1.60 V", "ff": "ff, -40 C, 1.95 V"}
