* ============================================================================
* footprint_garbled.sp    A coil line whose value cannot be read
* ============================================================================
XLBAD   A  B  coil  l=2.4nH
