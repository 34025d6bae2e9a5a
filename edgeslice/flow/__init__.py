"""Flow: the OpenROAD platform derived from sky130hd, the placement check and the routed es_block.
In: the views and the checks.  Out: a routed, checked block and reports/es_block.md.
"""
