"""Layout: the rule table (rules.py, from rules/sky130.yaml), gdstk primitives, the es12t row template and
the column generator.  In: the committed rule table.  Out: shapes on the kit's layers, on our grid.
"""
