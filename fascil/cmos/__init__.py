"""CMOS row cells on the Fascil site: see :mod:`fascil.cmos.rowcells`."""
