"""Measurement scripts for the potbuf benches"""
