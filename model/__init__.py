"""DOMAS RF model"""
