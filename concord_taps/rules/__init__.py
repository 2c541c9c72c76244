"""Layout rules of the project"""
