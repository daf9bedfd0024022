"""Sizing of the scamp cells; one module per cell, each writing design/CELL.sizes.json."""
