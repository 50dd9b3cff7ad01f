"""Follower bench measurements"""
