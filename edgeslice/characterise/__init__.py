"""Characterise: ngspice on every extracted cell at tt/ss/ff (combinational arcs, sequential constraints,
power, leakage) and the Liberty files.  In: cells, SPICE, the Liberty format.  Out: lib/lib/*.lib.
"""
