"""edgeslice: a 12-track standard-cell library for sky130A drawn by its own code.

Rooms, in the order data flows (a room imports only from the rooms before it and the ground
floor: paths, corners, tools):
  layout -> cells -> views -> spice -> verify -> characterise -> bench -> flow
"""
