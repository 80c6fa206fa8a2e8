"""Stimulus and measurement code of the sram256 benches (product code, tested in tests/)."""
