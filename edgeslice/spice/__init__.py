"""SPICE: Magic extraction of a GDS (magic_extract.tcl), the reduced model file per corner and the ngspice
deck runner.  In: GDS and decks.  Out: extracted netlists and measured figures.
"""
