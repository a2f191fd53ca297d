"""seitia measurement and model code."""
