"""Bench: measurements against sky130_fd_sc_hd on the same bench (flip-flops, Liberty comparison).
In: our Liberty and extracted cells, the kit's cells extracted at run time.  Out: reports/.
"""
