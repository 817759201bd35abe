"""Itadel clock-deskew DLL: netlisting, measurement and the loop model."""
