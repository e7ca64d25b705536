"""Newsid measurement code shared by the benches and the tests."""
