"""Planted cases for the tests: each builds its input into a folder it is given, so no GDS is committed."""
