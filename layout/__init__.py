"""Layout generators for the dynamic-logic cells."""
