"""HOIST layout primitives"""
