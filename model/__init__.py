"""Follower error-budget model"""
