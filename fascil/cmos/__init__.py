"""CMOS row cells on the Fascil site (issue 7): see :mod:`fascil.cmos.rowcells`."""
