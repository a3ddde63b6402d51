"""westandby-sram Python model and measurement code."""
