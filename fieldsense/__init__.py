"""Layout library and channel generators of fieldsense-tiles."""
