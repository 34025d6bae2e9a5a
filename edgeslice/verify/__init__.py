"""Verify: DRC (Magic, KLayout), LVS (netgen), simulation of extracted netlists against the cell's function,
the XOR against the kit, Icarus model against ngspice, and the per-cell loop and table.  In: cells, views, SPICE.  Out: verdicts.
"""
