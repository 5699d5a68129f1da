"""Datasheets, the comparison with the kit's stdcells and the library page;
`python -m wardrow.datasheet`, `make datasheets`."""
