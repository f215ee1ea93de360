"""Runs of the operating conditions outside CI: band edges, LO level and IREF."""
