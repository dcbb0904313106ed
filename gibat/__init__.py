"""GIBAT: measurement code for the 2.4 GHz receive-channel VGA benches."""
