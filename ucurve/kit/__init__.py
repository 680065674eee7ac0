"""The kit: the cells' netlists extracted from the kit's layout (extract), the cells' pins, functions and
states read from the kit's Liberty (cells), the kit's device models and bins (models)."""
