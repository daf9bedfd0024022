"""Sizing of the scamp cells, one module a cell."""
