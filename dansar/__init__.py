"""Support code for the DANSAR converter."""
