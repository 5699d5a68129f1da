"""Datasheets, the comparison with the kit's stdcells and the library page (issue 11);
`python -m wardrow.datasheet`, `make datasheets`."""
