"""Views: CDL (from schematics/), Verilog with specify, LEF (Magic, magic_lef.tcl), the Liberty format and the
datasheets.  In: the cells and their Specs (Liberty and loop results as files).  Out: the committed lib/ tree.
"""
