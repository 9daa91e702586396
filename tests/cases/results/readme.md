# t
<!-- results:begin -->
old
<!-- results:end -->
end
