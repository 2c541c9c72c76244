"""Sizing of the cells"""
