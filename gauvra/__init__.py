"""Gauvra channel-select filter: OTA sizer and measurement code."""
