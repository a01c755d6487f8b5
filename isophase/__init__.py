"""isophase measurements"""
